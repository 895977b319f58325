.include cells/romvane_values.sp
.include models/coil.lib
.include cells/romvane_core.sp
.include cells/romvane_top.sp

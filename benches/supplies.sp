* SUPPLIES
* Top-level elements, not a subcircuit, so each deck reads i(v1), i(v2) and
* i(vl) directly. VCC2 sits vsplit above vdd; every deck sets vsplit.
V1 vs1 0 {vdd}
L1 vs1 vs1_r {0.5n*loop_scale}
R1 vs1_r vcc1 0.2
V2 vs2 0 {vdd+vsplit}
L2 vs2 vs2_r {0.5n*loop_scale}
R2 vs2_r vcc2 0.2
VL vddl 0 {vddl}
VG vgen 0 {vgen}

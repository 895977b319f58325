# Worst slack of each corner, beside the flow's worst of all corners
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__scene:$corner" [sta::worst_slack -max -scene $corner]
  utl::metric_float "timing__hold__ws__scene:$corner" [sta::worst_slack -min -scene $corner]
}

* INVx1 with its input tied to its output
.include "../../kit/7nm_TT.pm"
.include "../../netlist/R/INVx1_ASAP7_75t_R.sp"
.param vdd=0.7
.temp 25
vvdd vdd 0 {vdd}
vvss vss 0 0
vdummy dummy 0 0
xinverter vss vdd tied tied INVx1_ASAP7_75t_R
.dc vdummy 0 1 1
.meas dc tied_level find v(tied) at=0.5
.end

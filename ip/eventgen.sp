* keeprail event generator
.include eg_core.sp
.include eg_control.sp

.subckt eventgen go rst_n stop rbit ready vdd vss
xcore pre_n wl wen wen_n dat datb hold0 hold1 rs_n bli blbi vdd vss eg_core
xctl go rst_n stop rbit ready pre_n wl wen wen_n dat datb hold0 hold1 rs_n bli blbi vdd vss eg_control

* wires between control and core
* Estimated at 0.2 fF/um of Metal2 beside its neighbours: the control sits
* about 30 um from the precharge and driver gates and 40 um from the cell.
cwpre pre_n vss 6f
cwwl wl vss 8f
cwwen wen vss 6f
cwwenb wen_n vss 6f
cwdat dat vss 6f
cwdatb datb vss 6f
cwh0 hold0 vss 4f
cwh1 hold1 vss 4f
cwrs rs_n vss 4f
cwbl bli vss 4f
cwblb blbi vss 4f
.ends eventgen

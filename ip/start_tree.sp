* keeprail start tree
.include gates.sp

.subckt start_tree start rst_n ready go line_in vdd vss

* regenerate start, gated by reset and ready
* go and line_in stay low while rst_n is low, so a reset empties the line
* even if start is held high after a stalled conversion. After reset they
* wait for the event generator's ready, so both start together.
xs1 start start_n vdd vss kr_inv
xr1 rst_n rst vdd vss kr_inv
xy1 ready ready_n vdd vss kr_inv
xg0 start_n rst ready_n launch vdd vss kr_nor3
cwrdy ready vss 10f

* matched branches, two stages each
xa1 launch go_n vdd vss kr_inv
xa2 go_n go vdd vss kr_inv4
xb1 launch line_n vdd vss kr_inv
xb2 line_n line_in vdd vss kr_inv4

* matched loads
* go sees the event generator's three gate inputs and about 60 um of wire;
* line_in sees one line stage, so a dummy stage and the same wire go on it.
cwgo go vss 12f
cwln line_in vss 12f
xdum line_in dum vdd vss kr_inv
.ends start_tree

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

* matched branches, two stages each
xa1 launch go_n vdd vss kr_inv
xa2 go_n go vdd vss kr_inv4
xb1 launch line_n vdd vss kr_inv
xb2 line_n line_in vdd vss kr_inv4

* matched loads
* go drives the control's C-element, NAND2 and NAND3 inputs, about 8.9 um
* of gate, but line_in only one line stage, so dummies of about 6.8 um
* even them out. Their wires are in the top level.
xdum line_in dum vdd vss kr_inv
xdum2 line_in dum2 vdd vss kr_inv4
xdum3 line_in dum3 vdd vss kr_inv4
.ends start_tree

* idle test netlist
.subckt eg_core pre_n wl wen wen_n dat datb hold0 hold1 rs_n bli blbi vdd vss
.ends eg_core
.subckt eg_control go rst_n stop rbit ready pre_n wl wen wen_n dat datb hold0 hold1 rs_n bli blbi vdd vss
.ends eg_control
.subckt start_tree start rst_n ready go line_in vdd vss
.ends start_tree
.subckt delay_line in tail vdd vss
.ends delay_line
.subckt stop_tree stop tail rst_n done vdd vss
.ends stop_tree
.subckt capture_bank vdd vss
.ends capture_bank

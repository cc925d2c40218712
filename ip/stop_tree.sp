* keeprail stop tree and done logic
.include gates.sp

* leaf: clock pair for up to eight capture latches
.subckt stop_leaf in clk clkb vdd vss
* latch clock pins plus about 40 um of wire on each net
xlb in clkb vdd vss kr_inv4
xlc clkb clk vdd vss kr_inv4
cwb clkb vss 8f
cwc clk vss 8f
.ends stop_leaf

* branch: one buffer feeding three leaves
.subckt stop_branch in clk0 clkb0 clk1 clkb1 clk2 clkb2 vdd vss
xb in mid vdd vss kr_inv4
cw mid vss 15f
xl0 mid clk0 clkb0 vdd vss stop_leaf
xl1 mid clk1 clkb1 vdd vss stop_leaf
xl2 mid clk2 clkb2 vdd vss stop_leaf
.ends stop_branch

.subckt stop_tree stop tail rst_n done
+ clk0 clkb0 clk1 clkb1 clk2 clkb2 clk3 clkb3 clk4 clkb4 clk5 clkb5
+ clk6 clkb6 clk7 clkb7 clk8 clkb8 clk9 clkb9 clk10 clkb10 clk11 clkb11
+ vdd vss

* root
* The latches hold while stop or done is high, so therm stays valid until
* done falls. stop_n runs about 150 um to the four branches, which sit at
* the quarter points of the capture bank.
xr0 stop done_i hold_n vdd vss kr_nor2
xr1 hold_n hold vdd vss kr_inv
xr2 hold stop_n vdd vss kr_inv4
cwr stop_n vss 30f
xb0 stop_n clk0 clkb0 clk1 clkb1 clk2 clkb2 vdd vss stop_branch
xb1 stop_n clk3 clkb3 clk4 clkb4 clk5 clkb5 vdd vss stop_branch
xb2 stop_n clk6 clkb6 clk7 clkb7 clk8 clkb8 vdd vss stop_branch
xb3 stop_n clk9 clkb9 clk10 clkb10 clk11 clkb11 vdd vss stop_branch

* done logic
* done rises once the last leaf has closed its latches while stop is high.
* It falls only after stop has fallen and the tail has risen and fallen
* again, so the next conversion starts on an empty line with the event
* generator idle.
xcp stop clk11 capt_n vdd vss kr_nand2
xcpi capt_n capt vdd vss kr_inv
* seen: the tail rose while done was high
xseen tail done_i rst_n seen vdd vss kr_celem
* release: not seen, or tail still high
xtn tail tail_n vdd vss kr_inv
xrel seen tail_n release vdd vss kr_nand2
xdone capt release rst_n done_i vdd vss kr_celem

* output
xd1 done_i done_n vdd vss kr_inv
xd2 done_n done vdd vss kr_inv4
cwd done vss 20f
.ends stop_tree

* keeprail stop tree and done logic
.include gates.sp

* leaf: clock pair for eight neighbouring capture latches
* Each clock passes two elements from the branch: an inverter ahead of
* clk's driver, an always-on pass gate ahead of clkb's. The pair then
* switches together, so true and inverted latches close at the same moment.
.subckt stop_leaf in clk clkb vdd vss
xla in clk_n vdd vss kr_inv
xlc clk_n clk vdd vss kr_inv2
xpn in vdd clkb_p vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpp in vss clkb_p vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xlb clkb_p clkb vdd vss kr_inv2
.ends stop_leaf

* branch: one buffer feeding two leaves
.subckt stop_branch in clk0 clkb0 clk1 clkb1 vdd vss
xb in mid vdd vss kr_inv2
xl0 mid clk0 clkb0 vdd vss stop_leaf
xl1 mid clk1 clkb1 vdd vss stop_leaf
.ends stop_branch

.subckt stop_tree stop last rst_n run done
+ clk0 clkb0 clk1 clkb1 clk2 clkb2 clk3 clkb3 clk4 clkb4 clk5 clkb5 clk6 clkb6 clk7 clkb7
+ vdd vss

* root
* The latches hold while stop or done is high, so therm stays valid until
* done falls. stop_n runs about 120 um to the four branches, which sit at
* the quarter points of the capture bank.
xr0 stop done_i hold_n vdd vss kr_nor2
xr1 hold_n hold vdd vss kr_inv
xr2 hold stop_n vdd vss kr_inv4
xb0 stop_n clk0 clkb0 clk1 clkb1 vdd vss stop_branch
xb1 stop_n clk2 clkb2 clk3 clkb3 vdd vss stop_branch
xb2 stop_n clk4 clkb4 clk5 clkb5 vdd vss stop_branch
xb3 stop_n clk6 clkb6 clk7 clkb7 vdd vss stop_branch

* capture complete
* The last leaf's clock, seen high while stop is high, marks the bank closed.
xcp stop clk7 capt_n vdd vss kr_nand2
xcpi capt_n capt vdd vss kr_inv

* halt
* run parks the line's halt gate from capture complete until done falls.
* Hold would be too early: at low rails the edge is past the gate by then,
* and parking it would send a reset wave over latches that are still open.
xrun capt done_i run vdd vss kr_nor2

* done logic
* done rises once the bank has closed while stop is high. It falls only
* after stop has fallen and the line's last watched node has risen and
* fallen again, so the next conversion starts on an empty line with the
* event generator idle. Beyond the halt gate the line is parked from
* capture on, so it empties ahead of any later edge.
* seen: last rose while done was high
xseen last done_i rst_n seen vdd vss kr_celem
* release: not seen, or last still high
xln last last_n vdd vss kr_inv
xrel seen last_n release vdd vss kr_nand2
xdone capt release rst_n done_i vdd vss kr_celem

* output
xd1 done_i done_n vdd vss kr_inv
xd2 done_n done vdd vss kr_inv4
.ends stop_tree

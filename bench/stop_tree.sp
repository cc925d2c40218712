* keeprail stop tree testbench
.include ../ip/stop_tree.sp
.include ../ip/capture_bank.sp
.include ../ip/delay_line.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* rail through the source impedance
vrail rail 0 {vdd}
rsrc rail vdd 10
cdec vdd 0 100p

* reset, then one stop edge from the control's output pair
vrst rst_src 0 pwl(0 0 1n 0 1.2n {vdd})
xbrst rst_n rst_src vdd 0 sg13g2_buf_1
vstop stop_src 0 pwl(0 0 4n 0 4.2n {vdd})
xbstop stop_b stop_src vdd 0 sg13g2_buf_1
xsd1 stop_b stop_n vdd 0 kr_inv2
xsd2 stop_n stop vdd 0 kr_inv4

* stop tree on the whole capture bank, with the wires of the top level
* The taps sit at their idle levels, and the line's last node stays low.
xstop stop 0 rst_n run done
+ clk0 clkb0 clk1 clkb1 clk2 clkb2 clk3 clkb3 clk4 clkb4 clk5 clkb5 clk6 clkb6 clk7 clkb7
+ vdd 0 stop_tree
xcap
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27
+ q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52
+ q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ clk0 clkb0 clk1 clkb1 clk2 clkb2 clk3 clkb3 clk4 clkb4 clk5 clkb5 clk6 clkb6 clk7 clkb7
+ vdd 0 capture_bank
* The bank's schematic has no wire, so each leaf's pair gets the wiring of
* the drawn bank, from its extraction: 1.2 fF from clk to clkb, and 7.8 fF
* on clk and 7.5 fF on clkb to the rails, taps and latch nodes.
ccc0 clk0 clkb0 1.2f
cwc0 clk0 0 7.8f
cwb0 clkb0 0 7.5f
ccc1 clk1 clkb1 1.2f
cwc1 clk1 0 7.8f
cwb1 clkb1 0 7.5f
ccc2 clk2 clkb2 1.2f
cwc2 clk2 0 7.8f
cwb2 clkb2 0 7.5f
ccc3 clk3 clkb3 1.2f
cwc3 clk3 0 7.8f
cwb3 clkb3 0 7.5f
ccc4 clk4 clkb4 1.2f
cwc4 clk4 0 7.8f
cwb4 clkb4 0 7.5f
ccc5 clk5 clkb5 1.2f
cwc5 clk5 0 7.8f
cwb5 clkb5 0 7.5f
ccc6 clk6 clkb6 1.2f
cwc6 clk6 0 7.8f
cwb6 clkb6 0 7.5f
ccc7 clk7 clkb7 1.2f
cwc7 clk7 0 7.8f
cwb7 clkb7 0 7.5f
cwrun run 0 15f
xgate 0 run gate_y vdd 0 line_gate
xldone done_load done vdd 0 sg13g2_inv_1
cwdone done 0 10f

* line segment that times a tapped stage at this corner
vln ln_src 0 pwl(0 0 4n 0 4.2n {vdd})
xbln s0 ln_src vdd 0 sg13g2_buf_1
xs1 s0 s1 vdd 0 line_stage
xs2 s1 s2 vdd 0 line_stage
xs3 s2 s3 vdd 0 line_stage
xs4 s3 s4 vdd 0 line_stage
xs5 s4 s5 vdd 0 line_stage
xs6 s5 s6 vdd 0 line_stage
xs7 s6 s7 vdd 0 line_stage
xs8 s7 s8 vdd 0 line_stage
xs9 s8 s9 vdd 0 line_stage
xs10 s9 s10 vdd 0 line_stage
xs11 s10 s11 vdd 0 line_stage
xs12 s11 s12 vdd 0 line_stage
xl1 s1 0 vdd l1 vdd 0 capture_latch_inv
xl2 s2 0 vdd l2 vdd 0 capture_latch
xl3 s3 0 vdd l3 vdd 0 capture_latch_inv
xl4 s4 0 vdd l4 vdd 0 capture_latch
xl5 s5 0 vdd l5 vdd 0 capture_latch_inv
xl6 s6 0 vdd l6 vdd 0 capture_latch
xl7 s7 0 vdd l7 vdd 0 capture_latch_inv
xl8 s8 0 vdd l8 vdd 0 capture_latch
xl9 s9 0 vdd l9 vdd 0 capture_latch_inv
xl10 s10 0 vdd l10 vdd 0 capture_latch
xl11 s11 0 vdd l11 vdd 0 capture_latch_inv
xl12 s12 0 vdd l12 vdd 0 capture_latch
* Each tapped stage carries 2.8 fF of wire in the drawn line and 1.4 fF in
* the drawn bank (their extractions), and 1 fF between the two.
cw1 s1 0 5.2f
cw2 s2 0 5.2f
cw3 s3 0 5.2f
cw4 s4 0 5.2f
cw5 s5 0 5.2f
cw6 s6 0 5.2f
cw7 s7 0 5.2f
cw8 s8 0 5.2f
cw9 s9 0 5.2f
cw10 s10 0 5.2f
cw11 s11 0 5.2f
cw12 s12 0 5.2f

.save v(vdd) v(stop) v(run) v(s5) v(s11)
+ v(clk0) v(clkb0) v(clk1) v(clkb1) v(clk2) v(clkb2) v(clk3) v(clkb3)
+ v(clk4) v(clkb4) v(clk5) v(clkb5) v(clk6) v(clkb6) v(clk7) v(clkb7)
.control
set num_threads=1
tran 20p 80n
let half = 0.5 * v(vdd)[0]
meas tran stop_at when v(stop)=half rise=1
meas tran s5_at when v(s5)=half fall=1
meas tran s11_at when v(s11)=half fall=1
meas tran run_at when v(run)=half fall=1
meas tran r0 when v(clk0)=half rise=1
meas tran r1 when v(clk1)=half rise=1
meas tran r2 when v(clk2)=half rise=1
meas tran r3 when v(clk3)=half rise=1
meas tran r4 when v(clk4)=half rise=1
meas tran r5 when v(clk5)=half rise=1
meas tran r6 when v(clk6)=half rise=1
meas tran r7 when v(clk7)=half rise=1
meas tran f0 when v(clkb0)=half fall=1
meas tran f1 when v(clkb1)=half fall=1
meas tran f2 when v(clkb2)=half fall=1
meas tran f3 when v(clkb3)=half fall=1
meas tran f4 when v(clkb4)=half fall=1
meas tran f5 when v(clkb5)=half fall=1
meas tran f6 when v(clkb6)=half fall=1
meas tran f7 when v(clkb7)=half fall=1

* turn the edges into stages of this corner's line
let stage = (s11_at - s5_at) / 6
let rises = vector(8)
let falls = vector(8)
let rises[0] = r0
let rises[1] = r1
let rises[2] = r2
let rises[3] = r3
let rises[4] = r4
let rises[5] = r5
let rises[6] = r6
let rises[7] = r7
let falls[0] = f0
let falls[1] = f1
let falls[2] = f2
let falls[3] = f3
let falls[4] = f4
let falls[5] = f5
let falls[6] = f6
let falls[7] = f7
let skew = max(vecmax(rises) - vecmin(rises), vecmax(falls) - vecmin(falls))
let gap = vecmax(abs(rises - falls))
let stage_ps = stage * 1e12
let tree_ps = vecmax(rises) * 1e12 - stop_at * 1e12
let skew_stages = skew / stage
let gap_stages = gap / stage
let run_margin = (run_at - vecmax(rises)) / stage
echo "t_stage_ps = $&stage_ps"
echo "tree_delay_ps = $&tree_ps"
echo "run_after_close_stages = $&run_margin"
echo "leaf_skew_stages = $&skew_stages"
echo "clk_gap_stages = $&gap_stages"
.endc
.end

* keeprail mismatch testbench
.include ../ip/eventgen.sp
.include ../ip/delay_line.sp
.include ../ip/capture_bank.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* rail through the source impedance
vrail rail 0 {vdd}
rsrc rail vdd 10
cdec vdd 0 100p

* event generator, reset and two conversions
* The first writes 1, the second writes 0 and is the one measured. go
* follows stop 20 ns late, so the run ends soon after the second stop.
vrst rst_src 0 pwl(0 0 20n 0 20.5n {vdd})
xbrst rst_n rst_src vdd 0 sg13g2_buf_1
xbgo go go_src vdd 0 sg13g2_buf_1
xeg go rst_n stop rbit ready vdd 0 eventgen

* go sequencer
vrun run_src 0 pwl(0 0 40n 0 40.2n 1)
aadc [run_src] [run_d] bridge_in
aadcs [stop] [stop_d] bridge_stop
.model bridge_in adc_bridge(in_low=0.45 in_high=0.55)
.model bridge_stop adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd})
adel stop_d sstop seq_delay
asi sstop sstop_n seq_inv
.model seq_delay d_buffer(rise_delay=20n fall_delay=20n)
aq0 q0_n sstop NULL run_n q0 q0_n seq_ff
aq1 q1_next sstop NULL run_n q1 q1_n seq_ff
ax [q0 q1] q1_next seq_xor
ar run_d run_n seq_inv
ago [run_d sstop_n q1_n] go_d seq_and
.model seq_ff d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p)
.model seq_xor d_xor(rise_delay=100p fall_delay=100p)
.model seq_inv d_inverter(rise_delay=100p fall_delay=100p)
.model seq_and d_and(rise_delay=100p fall_delay=100p)
adac [go_d q1] [go_src fin] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)
rgo go_src 0 1meg
rfin fin 0 1meg

* line segment, every stage loaded like a tapped one
* Each tap carries 2.8 fF of wire in the drawn line, 1.4 fF in the drawn
* bank and 1 fF between them, as the transfer table's line deck reads them.
vln ln_src 0 pwl(0 0 50n 0 50.5n {vdd})
xbln n0 ln_src vdd 0 sg13g2_buf_1
xs1 n0 n1 vdd 0 line_stage
xs2 n1 n2 vdd 0 line_stage
xs3 n2 n3 vdd 0 line_stage
xs4 n3 n4 vdd 0 line_stage
xs5 n4 n5 vdd 0 line_stage
xs6 n5 n6 vdd 0 line_stage
xs7 n6 n7 vdd 0 line_stage
xs8 n7 n8 vdd 0 line_stage
xs9 n8 n9 vdd 0 line_stage
xs10 n9 n10 vdd 0 line_stage
xs11 n10 n11 vdd 0 line_stage
xs12 n11 n12 vdd 0 line_stage
xs13 n12 n13 vdd 0 line_stage
xs14 n13 n14 vdd 0 line_stage
xs15 n14 n15 vdd 0 line_stage
xs16 n15 n16 vdd 0 line_stage
xl1 n1 0 vdd q1 vdd 0 capture_latch_inv
xl2 n2 0 vdd q2 vdd 0 capture_latch
xl3 n3 0 vdd q3 vdd 0 capture_latch_inv
xl4 n4 0 vdd q4 vdd 0 capture_latch
xl5 n5 0 vdd q5 vdd 0 capture_latch_inv
xl6 n6 0 vdd q6 vdd 0 capture_latch
xl7 n7 0 vdd q7 vdd 0 capture_latch_inv
xl8 n8 0 vdd q8 vdd 0 capture_latch
xl9 n9 0 vdd q9 vdd 0 capture_latch_inv
xl10 n10 0 vdd q10 vdd 0 capture_latch
xl11 n11 0 vdd q11 vdd 0 capture_latch_inv
xl12 n12 0 vdd q12 vdd 0 capture_latch
xl13 n13 0 vdd q13 vdd 0 capture_latch_inv
xl14 n14 0 vdd q14 vdd 0 capture_latch
xl15 n15 0 vdd q15 vdd 0 capture_latch_inv
xl16 n16 0 vdd q16 vdd 0 capture_latch
c1 n1 0 5.2f
c2 n2 0 5.2f
c3 n3 0 5.2f
c4 n4 0 5.2f
c5 n5 0 5.2f
c6 n6 0 5.2f
c7 n7 0 5.2f
c8 n8 0 5.2f
c9 n9 0 5.2f
c10 n10 0 5.2f
c11 n11 0 5.2f
c12 n12 0 5.2f
c13 n13 0 5.2f
c14 n14 0 5.2f
c15 n15 0 5.2f
c16 n16 0 5.2f

* second conversion and ten stages of the line
.meas tran t_eg trig v(go) val={vdd/2} rise=2 targ v(stop) val={vdd/2} rise=2
.meas tran t_ten trig v(n4) val={vdd/2} rise=1 targ v(n14) val={vdd/2} rise=1

.save v(go) v(stop) v(rbit) v(n4) v(n14) v(fin)
.control
set num_threads=1
stop when v(fin) > 0.3
tran 2n 4u
.endc
.end

* keeprail func testbench
.include ../ip/keeprail.sp
.include keeprail_dut.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* rail ramp from 0 V through the harvester's source impedance
vrail rail 0 pwl(0 0 10n 0 110n {vdd})
rsrc rail vdd 10
cdec vdd 0 100p
vmstart vdd vdd_start 0
vmeg vdd vdd_eg 0
vmline vdd vdd_line 0
vmstop vdd vdd_stop 0
vmcap vdd vdd_cap 0

* reset held low through the ramp and 600 ns after it
* Power-up leaves pulses in the line; one traversal at ss_cold, 0.6 V
* (about 480 ns) flushes them before the first start.
vrst rst_src 0 pwl(0 0 710n 0 710.2n {vdd})
xbrst rst_n rst_src vdd 0 sg13g2_buf_1

* node model
* The first start comes 150 ns after rst_n rises, the least time that the
* datasheet states. start falls three node clocks (60 ns) after done rises,
* once the encoder has synchronised done and taken the code, and rises one
* node clock (20 ns) after done falls, for three conversions in all. Delays
* stand in for the 50 MHz clock, which would put a breakpoint in the
* transient every 10 ns.
vrun run_src 0 pwl(0 0 860n 0 860.2n 1)
aadc [run_src] [run_d] bridge_in
aadcd [done] [done_d] bridge_done
.model bridge_in adc_bridge(in_low=0.45 in_high=0.55)
.model bridge_done adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd})
adel done_d sdone node_clock
asi sdone sdone_n node_inv
.model node_clock d_buffer(rise_delay=60n fall_delay=20n)
.model node_ff d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p)

* count done rising edges, stop after three
aq0 q0_n sdone NULL run_n q0 q0_n node_ff
aq1 q1_next sdone NULL run_n q1 q1_n node_ff
ax [q0 q1] q1_next node_xor
ar run_d run_n node_inv
ana [q0 q1] more node_nand
ast [run_d more sdone_n] start_d node_and
.model node_xor d_xor(rise_delay=100p fall_delay=100p)
.model node_inv d_inverter(rise_delay=100p fall_delay=100p)
.model node_nand d_nand(rise_delay=100p fall_delay=100p)
.model node_and d_and(rise_delay=100p fall_delay=100p)
adac [start_d] [start_src] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)
xbstart start start_src vdd 0 sg13g2_buf_1

* end of the third conversion
afin [q0 q1 sdone_n] fin_d node_and
adacf [fin_d] [fin] bridge_fin
.model bridge_fin dac_bridge(out_low=0 out_high=1 t_rise=0.5n t_fall=0.5n)
rfin fin 0 1meg

.save v(vdd) v(start) v(done) v(rbit) v(rst_n) v(fin)
.control
set num_threads=1
set filetype=ascii
stop when v(fin) > 0.5
tran 1n 6u
write func.raw
.endc
.end

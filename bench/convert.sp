* keeprail convert testbench
.include ../ip/keeprail.sp
.include keeprail_dut.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* rail set by the node between conversions
* One conversion each at 0.6, 0.8, 0.9, 1.2 and 1.32 V. The last one only
* times the stop tree's leaves. The first conversion after reset reads the
* same code as those after it (func, every corner), so none is spent priming.
* The rail moves only after done has fallen, and settles through the
* source impedance long before the next start.
brail rail 0 v=(v(k0) + 2*v(k1) + 4*v(k2) < 0.5 ? 0.6 : v(k0) + 2*v(k1) + 4*v(k2) < 1.5 ? 0.8 : v(k0) + 2*v(k1) + 4*v(k2) < 2.5 ? 0.9 : v(k0) + 2*v(k1) + 4*v(k2) < 3.5 ? 1.2 : 1.32) * (time < 10n ? 0 : time < 110n ? (time - 10n) / 100n : 1)
rsrc rail vdd 10
cdec vdd 0 100p
vmstart vdd vdd_start 0
vmeg vdd vdd_eg 0
vmline vdd vdd_line 0
vmstop vdd vdd_stop 0
vmcap vdd vdd_cap 0

* reset held low through the ramp and 600 ns after it
brst rst_src 0 v=v(vdd) * (time < 710n ? 0 : 1)
xbrst rst_n rst_src vdd 0 sg13g2_buf_1

* node model, as in func
* start falls 60 ns after done rises and rises 20 ns after it falls; the
* first start comes 150 ns after rst_n rises.
vrun run_src 0 pwl(0 0 860n 0 860.2n 1)
aadc [run_src] [run_d] bridge_in
bdone done_level 0 v=v(done) / max(v(vdd), 0.1)
aadcd [done_level] [done_d] bridge_in
.model bridge_in adc_bridge(in_low=0.45 in_high=0.55)
adel done_d sdone node_clock
asi sdone sdone_n node_inv
.model node_clock d_buffer(rise_delay=60n fall_delay=20n)
.model node_late d_buffer(rise_delay=100p fall_delay=20n)
.model node_ff d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p)

* count finished conversions on done falling
aq0 q0_n sdone_n NULL run_n q0 q0_n node_ff
aq1 q1_next sdone_n NULL run_n q1 q1_n node_ff
aq2 q2_next sdone_n NULL run_n q2 q2_n node_ff
ax1 [q0 q1] q1_next node_xor
aa1 [q0 q1] carry node_and
ax2 [carry q2] q2_next node_xor
ar run_d run_n node_inv
* five conversions: stop once the count reaches 5 (q2 and q0)
ana [q0 q2] more node_nand
* start one more node clock later, so the count has settled before it is read
adel2 sdone sdone_late node_late
asi2 sdone_late sdone_late_n node_inv
ast [run_d more sdone_late_n] start_q node_and
afin [q0 q2 sdone_n] fin_d node_and
.model node_xor d_xor(rise_delay=100p fall_delay=100p)
.model node_inv d_inverter(rise_delay=100p fall_delay=100p)
.model node_nand d_nand(rise_delay=100p fall_delay=100p)
.model node_and d_and(rise_delay=100p fall_delay=100p)
adac [start_q q0 q1 q2 fin_d] [start_unit k0 k1 k2 fin] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=0.5n t_fall=0.5n)
rk0 k0 0 1meg
rk1 k1 0 1meg
rk2 k2 0 1meg
rfin fin 0 1meg
bstart start_src 0 v=v(vdd) * v(start_unit)
xbstart start start_src vdd 0 sg13g2_buf_1

.save v(vdd) v(start) v(done) v(rbit) v(rst_n) v(fin)
.save i(vmstart) i(vmeg) i(vmline) i(vmstop) i(vmcap)
.control
set num_threads=1
set filetype=ascii
stop when v(fin) > 0.5
tran 1n 9u
write convert.raw
.endc
.end

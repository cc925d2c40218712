* keeprail event generator testbench
.include ../ip/eventgen.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* rail through the source impedance
vrail rail 0 {vdd}
rsrc rail vdd 10
cdec vdd 0 100p

* reset, then three conversions
* go first rises 150 ns after rst_n, the least time that the datasheet
* states, and then follows stop one node clock (20 ns) late.
vrst rst_src 0 pwl(0 0 20n 0 20.5n {vdd})
xbrst rst_n rst_src vdd 0 sg13g2_buf_1
xbgo go go_src vdd 0 sg13g2_buf_1
vmeg vdd vdd_eg 0
xeg go rst_n stop rbit ready vdd_eg 0 eventgen
xlrb rbit_load rbit vdd 0 sg13g2_inv_1
cwrb rbit 0 10f

* go sequencer
vrun run_src 0 pwl(0 0 170n 0 170.2n 1)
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
aa [q0 q1] three seq_and
ar run_d run_n seq_inv
ago [run_d sstop_n more] go_d seq_and
an three more seq_inv
.model seq_ff d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p)
.model seq_xor d_xor(rise_delay=100p fall_delay=100p)
.model seq_inv d_inverter(rise_delay=100p fall_delay=100p)
.model seq_and d_and(rise_delay=100p fall_delay=100p)
afin three fin_d seq_delay
adac [go_d fin_d] [go_src fin] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)
rgo go_src 0 1meg
rfin fin 0 1meg

.save v(vdd) v(go) v(stop) v(rbit) v(rst_n) v(fin) v(ready)
.save v(xeg.xcore.bl) v(xeg.xcore.blb) v(xeg.xcore.q) v(xeg.xcore.qb)
.save i(vmeg)
.save v(xeg.wl) v(xeg.wen) v(xeg.pre_n) v(xeg.xctl.rdd) v(xeg.xctl.b)
.control
set num_threads=1
set filetype=ascii
stop when v(fin) > {0.5*vdd}
tran 0.5n 6u
write eventgen.raw
.endc
.end

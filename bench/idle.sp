* keeprail idle testbench
.include ../ip/keeprail.sp
.include keeprail_dut.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* rail through the source impedance, one metered supply a block
* The encoder is left out because its devices would multiply the run time.
* idle_encoder.sp meters its leakage in a short run of its own.
vrail rail 0 pwl(0 0 10n 0 110n {vdd})
rsrc rail vdd 10
cdec vdd 0 100p
vmstart vdd vdd_start 0
vmeg vdd vdd_eg 0
vmline vdd vdd_line 0
vmstop vdd vdd_stop 0
vmcap vdd vdd_cap 0

* reset, then one conversion
* The current is averaged over the last 200 ns of the transient, long after
* done has fallen, never taken from an operating point.
vrst rst_src 0 pwl(0 0 710n 0 710.2n {vdd})
xbrst rst_n rst_src vdd 0 sg13g2_buf_1
vstart start_src 0 pwl(0 0 860n 0 860.5n {vdd} 1160n {vdd} 1160.5n 0)
xbstart start start_src vdd 0 sg13g2_buf_1

.save v(vdd) v(start) v(done) v(rbit)
.save i(vmstart) i(vmeg) i(vmline) i(vmstop) i(vmcap)
.control
set num_threads=1
set filetype=ascii
tran 2n 2.2u
write idle.raw
.endc
.end

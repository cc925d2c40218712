* keeprail reset recovery testbench
.include ../ip/keeprail.sp
.include keeprail_dut.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* rail ramp through the source impedance
vrail rail 0 pwl(0 0 10n 0 110n {vdd})
rsrc rail vdd 10
cdec vdd 0 100p
vmstart vdd vdd_start 0
vmeg vdd vdd_eg 0
vmline vdd vdd_line 0
vmstop vdd vdd_stop 0
vmcap vdd vdd_cap 0

* reset, a normal conversion, then a reset inside the second one
* rst_n falls 10 ns after the second start, inside the write, and stays low
* for 600 ns while start is held high. The conversion that follows starts
* from rst_n and must give the first conversion's code.
vrst rst_src 0 pwl(0 0 710n 0 710.2n {vdd} 1310n {vdd} 1310.2n 0 1910n 0 1910.2n {vdd})
xbrst rst_n rst_src vdd 0 sg13g2_buf_1
vstart start_src 0 pwl(0 0 860n 0 860.5n {vdd} 1060n {vdd} 1060.5n 0 1300n 0 1300.5n {vdd} 2200n {vdd} 2200.5n 0)
xbstart start start_src vdd 0 sg13g2_buf_1

.save v(vdd) v(start) v(done) v(rbit) v(rst_n)
.control
set num_threads=1
set filetype=ascii
tran 1n 2.45u
write recover.raw
.endc
.end

* keeprail encoder leakage testbench
.include ../build/encoder/keeprail_encoder.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* rail through the source impedance, as in the idle testbench
vrail rail 0 pwl(0 0 10n 0 110n {vdd})
rsrc rail vdd 10
cdec vdd 0 100p
vmenc vdd vdd_enc 0

* encoder with every input low
* rst_n holds the registers in reset from the start of the ramp, and clk is stopped.
xenc 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ enc_code0 enc_code1 enc_code2 enc_code3 enc_code4 enc_code5 enc_code6 enc_valid
+ vdd_enc 0 keeprail_encoder

* ramp, then hold the rail
* Every time point evaluates all of the encoder's devices, so the run stops at
* 420 ns. The current is averaged from 220 ns, 110 ns after the ramp. At ff_hot
* it is then within 0.5 % of its value at 2 us. A 10 ns step stops with a time
* step too small in the ramp.
.save v(vdd) i(vmenc)
.control
set num_threads=1
set filetype=ascii
tran 2n 420n
write idle_encoder.raw
.endc
.end

* eg probe
.include ../ip/eventgen.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param per=400n
vdd vdd 0 {vdd}
vr r0 0 pwl(0 0 20n 0 20.1n {vdd})
vg g0 0 pulse(0 {vdd} 50n 100p 100p {per/2} {per})
xbr rst_n r0 vdd 0 sg13g2_buf_1
xbg go g0 vdd 0 sg13g2_buf_1
x1 go rst_n stop rbit vdd 0 eventgen

.control
set num_threads=1
tran 0.1n 1.3u
let vh = v(vdd)[0]/2
meas tran teg1 trig v(go) val=$&vh rise=1 targ v(stop) val=$&vh rise=1
meas tran teg2 trig v(go) val=$&vh rise=2 targ v(stop) val=$&vh rise=2
meas tran teg3 trig v(go) val=$&vh rise=3 targ v(stop) val=$&vh rise=3
meas tran rb1 find v(rbit) at=200n
meas tran rb2 find v(rbit) at=600n
meas tran rb3 find v(rbit) at=1000n
wrdata /tmp/exp/egp.txt v(go) v(stop) v(rbit) v(x1.bl) v(x1.blb) v(x1.wl) v(x1.pre_n) v(x1.q) v(x1.a) v(x1.b) v(x1.wen)
.endc
.end

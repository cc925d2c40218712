* whole probe
.include ../ip/keeprail.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vdd vdd 0 {vdd}
vr r0 0 pwl(0 0 20n 0 20.1n {vdd})
vg g0 0 pwl(0 0 50n 0 50.1n {vdd} 250n {vdd} 250.1n 0)
xbr rst_n r0 vdd 0 sg13g2_buf_1
xbg start g0 vdd 0 sg13g2_buf_1
x1 start rst_n done rbit therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60  vdd vdd vdd vdd vdd 0 keeprail
.meas tran tconv trig v(start) val={vdd/2} rise=1 targ v(done) val={vdd/2} rise=1
.meas tran tdf trig v(start) val={vdd/2} fall=1 targ v(done) val={vdd/2} fall=1
.control
set num_threads=1
save v(start) v(done) v(x1.stop) v(x1.tail) v(x1.go) v(x1.line_in) v(x1.xeg.bl) v(x1.xeg.blb) v(x1.xeg.wl) v(x1.xeg.a) v(x1.xeg.b) v(x1.xstop.seen) v(x1.xstop.release) v(x1.clk11) v(rst_n) therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 
tran 0.5n 400n
wrdata /tmp/exp/wp.txt v(start) v(done) v(x1.stop) v(x1.tail) v(x1.go) v(x1.line_in) v(x1.xeg.bl) v(x1.xeg.blb) v(x1.xeg.wl) v(x1.xeg.a) v(x1.xeg.b) v(x1.xstop.seen) v(x1.xstop.release) v(x1.clk11) v(rst_n) therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 
.endc
.end

* keeprail start tree testbench
.include ../ip/start_tree.sp
.include ../ip/gates.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* line stage, as in ip/delay_line.sp
.subckt line_stage a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.15u l=0.25u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp y a vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xload y vss cap_cmim w=2.00u l=2.00u
.ends line_stage

* supply
vdd vdd 0 {vdd}

* release reset at 2 ns, hold ready high, raise start at 10 ns
vrst rst_src 0 pwl(0 0 2n 0 2.2n {vdd})
vrdy rdy_src 0 {vdd}
vstart start_src 0 pwl(0 0 10n 0 10.2n {vdd})
xbrst rst_n rst_src vdd 0 sg13g2_buf_1
xbrdy ready rdy_src vdd 0 sg13g2_buf_1
xbstart start start_src vdd 0 sg13g2_buf_1

xdut start rst_n ready go line_in vdd 0 start_tree

* load go with the control's three gate inputs and its wire
* The other inputs sit where they are in idle: write not done, a_n high,
* b low and stop_n high.
xgo1 go 0 vdd go_y1 vdd 0 kr_celem2
xgo2 go vdd go_y2 vdd 0 kr_nand2x2
xgo3 0 go vdd go_y3 vdd 0 kr_nand3x2
cwgo go 0 12f

* load line_in with the first line stage, the next one behind it, and its wire
xln1 line_in ln1 vdd 0 line_stage
xln2 ln1 ln2 vdd 0 line_stage
cwln line_in 0 12f

.tran 1p 40n 0 2p

* measure the rising edges at half rail
.meas tran t_start when v(start)={vdd/2} rise=1
.meas tran t_go when v(go)={vdd/2} rise=1
.meas tran t_line when v(line_in)={vdd/2} rise=1
.meas tran skew_ps param='abs(t_go - t_line) * 1e12'
.meas tran launch_ps param='(t_go - t_start) * 1e12'

* express the skew in line stages, each the mean of a fall and a rise
.meas tran t_ln2 when v(ln2)={vdd/2} rise=1
.meas tran stage_ps param='(t_ln2 - t_line) * 0.5e12'
.meas tran skew_stage_pct param='100 * skew_ps / stage_ps'

.save v(start) v(go) v(line_in) v(ln2)
.end

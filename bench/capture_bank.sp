* keeprail capture bank testbench
.include ../ip/capture_bank.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply
* The rail is named vdd_cap, as in the whole circuit. ngspice-45 reads a node
* named like a parameter (vdd) past the 99th node of an instance line as that
* parameter, which would leave the bank's supply pin open.
vcap vdd_cap 0 {vdd}

* tap patterns
* The bank reads the line with its edge past tap 5, then past tap 40. A
* region's source is high while the edge has passed its taps, and each source
* flips 100 ns after the bank closes to show the hold. Even stages are high
* when passed and odd stages low, so an even tap is driven through a buffer
* and an odd one through an inverter, as the line would present it.
vpa pass_a 0 pwl(0 0 20n 0 20.5n {vdd} 220n {vdd} 220.5n 0 340n 0 340.5n {vdd} 540n {vdd} 540.5n 0)
vpb pass_b 0 pwl(0 0 220n 0 220.5n {vdd} 540n {vdd} 540.5n 0)
vpc pass_c 0 pwl(0 0 220n 0 220.5n {vdd} 340n {vdd} 340.5n 0 540n 0 540.5n {vdd})

* tap drivers: taps 0 to 4 on pass_a, 5 to 39 on pass_b, 40 to 63 on pass_c
* Taps 0 to 63 sit at stages
* 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42
* 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58
* 59 60 61 63 64 65 66 67 68 69 70 71 72 74 77 80
* 83 86 89 92 95 98 101 104 107 110 113 116 119 122 125 128
xt0 tap0 pass_a vdd_cap 0 sg13g2_inv_1
xt1 tap1 pass_a vdd_cap 0 sg13g2_buf_1
xt2 tap2 pass_a vdd_cap 0 sg13g2_inv_1
xt3 tap3 pass_a vdd_cap 0 sg13g2_buf_1
xt4 tap4 pass_a vdd_cap 0 sg13g2_inv_1
xt5 tap5 pass_b vdd_cap 0 sg13g2_buf_1
xt6 tap6 pass_b vdd_cap 0 sg13g2_inv_1
xt7 tap7 pass_b vdd_cap 0 sg13g2_buf_1
xt8 tap8 pass_b vdd_cap 0 sg13g2_inv_1
xt9 tap9 pass_b vdd_cap 0 sg13g2_buf_1
xt10 tap10 pass_b vdd_cap 0 sg13g2_inv_1
xt11 tap11 pass_b vdd_cap 0 sg13g2_buf_1
xt12 tap12 pass_b vdd_cap 0 sg13g2_inv_1
xt13 tap13 pass_b vdd_cap 0 sg13g2_buf_1
xt14 tap14 pass_b vdd_cap 0 sg13g2_inv_1
xt15 tap15 pass_b vdd_cap 0 sg13g2_buf_1
xt16 tap16 pass_b vdd_cap 0 sg13g2_inv_1
xt17 tap17 pass_b vdd_cap 0 sg13g2_buf_1
xt18 tap18 pass_b vdd_cap 0 sg13g2_inv_1
xt19 tap19 pass_b vdd_cap 0 sg13g2_buf_1
xt20 tap20 pass_b vdd_cap 0 sg13g2_inv_1
xt21 tap21 pass_b vdd_cap 0 sg13g2_buf_1
xt22 tap22 pass_b vdd_cap 0 sg13g2_inv_1
xt23 tap23 pass_b vdd_cap 0 sg13g2_buf_1
xt24 tap24 pass_b vdd_cap 0 sg13g2_inv_1
xt25 tap25 pass_b vdd_cap 0 sg13g2_buf_1
xt26 tap26 pass_b vdd_cap 0 sg13g2_inv_1
xt27 tap27 pass_b vdd_cap 0 sg13g2_buf_1
xt28 tap28 pass_b vdd_cap 0 sg13g2_inv_1
xt29 tap29 pass_b vdd_cap 0 sg13g2_buf_1
xt30 tap30 pass_b vdd_cap 0 sg13g2_inv_1
xt31 tap31 pass_b vdd_cap 0 sg13g2_buf_1
xt32 tap32 pass_b vdd_cap 0 sg13g2_inv_1
xt33 tap33 pass_b vdd_cap 0 sg13g2_buf_1
xt34 tap34 pass_b vdd_cap 0 sg13g2_inv_1
xt35 tap35 pass_b vdd_cap 0 sg13g2_inv_1
xt36 tap36 pass_b vdd_cap 0 sg13g2_buf_1
xt37 tap37 pass_b vdd_cap 0 sg13g2_inv_1
xt38 tap38 pass_b vdd_cap 0 sg13g2_buf_1
xt39 tap39 pass_b vdd_cap 0 sg13g2_inv_1
xt40 tap40 pass_c vdd_cap 0 sg13g2_buf_1
xt41 tap41 pass_c vdd_cap 0 sg13g2_inv_1
xt42 tap42 pass_c vdd_cap 0 sg13g2_buf_1
xt43 tap43 pass_c vdd_cap 0 sg13g2_inv_1
xt44 tap44 pass_c vdd_cap 0 sg13g2_buf_1
xt45 tap45 pass_c vdd_cap 0 sg13g2_buf_1
xt46 tap46 pass_c vdd_cap 0 sg13g2_inv_1
xt47 tap47 pass_c vdd_cap 0 sg13g2_buf_1
xt48 tap48 pass_c vdd_cap 0 sg13g2_inv_1
xt49 tap49 pass_c vdd_cap 0 sg13g2_buf_1
xt50 tap50 pass_c vdd_cap 0 sg13g2_inv_1
xt51 tap51 pass_c vdd_cap 0 sg13g2_buf_1
xt52 tap52 pass_c vdd_cap 0 sg13g2_inv_1
xt53 tap53 pass_c vdd_cap 0 sg13g2_buf_1
xt54 tap54 pass_c vdd_cap 0 sg13g2_inv_1
xt55 tap55 pass_c vdd_cap 0 sg13g2_buf_1
xt56 tap56 pass_c vdd_cap 0 sg13g2_inv_1
xt57 tap57 pass_c vdd_cap 0 sg13g2_buf_1
xt58 tap58 pass_c vdd_cap 0 sg13g2_inv_1
xt59 tap59 pass_c vdd_cap 0 sg13g2_buf_1
xt60 tap60 pass_c vdd_cap 0 sg13g2_inv_1
xt61 tap61 pass_c vdd_cap 0 sg13g2_buf_1
xt62 tap62 pass_c vdd_cap 0 sg13g2_inv_1
xt63 tap63 pass_c vdd_cap 0 sg13g2_buf_1

* leaf clocks
* close rises at 120 ns and 440 ns, and falls at 320 ns to open the bank
* between the patterns. Each leaf has its own pair of inverters, fed from
* complementary sources, so clk rises as clkb falls.
vcl close 0 pwl(0 0 120n 0 120.5n {vdd} 320n {vdd} 320.5n 0 440n 0 440.5n {vdd})
vcn close_n 0 pwl(0 {vdd} 120n {vdd} 120.5n 0 320n 0 320.5n {vdd} 440n {vdd} 440.5n 0)
xk0 clk0 close_n vdd_cap 0 sg13g2_inv_2
xkb0 clkb0 close vdd_cap 0 sg13g2_inv_2
xk1 clk1 close_n vdd_cap 0 sg13g2_inv_2
xkb1 clkb1 close vdd_cap 0 sg13g2_inv_2
xk2 clk2 close_n vdd_cap 0 sg13g2_inv_2
xkb2 clkb2 close vdd_cap 0 sg13g2_inv_2
xk3 clk3 close_n vdd_cap 0 sg13g2_inv_2
xkb3 clkb3 close vdd_cap 0 sg13g2_inv_2
xk4 clk4 close_n vdd_cap 0 sg13g2_inv_2
xkb4 clkb4 close vdd_cap 0 sg13g2_inv_2
xk5 clk5 close_n vdd_cap 0 sg13g2_inv_2
xkb5 clkb5 close vdd_cap 0 sg13g2_inv_2
xk6 clk6 close_n vdd_cap 0 sg13g2_inv_2
xkb6 clkb6 close vdd_cap 0 sg13g2_inv_2
xk7 clk7 close_n vdd_cap 0 sg13g2_inv_2
xkb7 clkb7 close vdd_cap 0 sg13g2_inv_2

xbank
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 therm63
+ clk0 clkb0 clk1 clkb1 clk2 clkb2 clk3 clkb3 clk4 clkb4 clk5 clkb5 clk6 clkb6 clk7 clkb7
+ vdd_cap 0 capture_bank

* therm loads: one kit inverter input and 10 fF of wire each
xl0 therm0_load therm0 vdd_cap 0 sg13g2_inv_1
cw0 therm0 0 10f
xl1 therm1_load therm1 vdd_cap 0 sg13g2_inv_1
cw1 therm1 0 10f
xl2 therm2_load therm2 vdd_cap 0 sg13g2_inv_1
cw2 therm2 0 10f
xl3 therm3_load therm3 vdd_cap 0 sg13g2_inv_1
cw3 therm3 0 10f
xl4 therm4_load therm4 vdd_cap 0 sg13g2_inv_1
cw4 therm4 0 10f
xl5 therm5_load therm5 vdd_cap 0 sg13g2_inv_1
cw5 therm5 0 10f
xl6 therm6_load therm6 vdd_cap 0 sg13g2_inv_1
cw6 therm6 0 10f
xl7 therm7_load therm7 vdd_cap 0 sg13g2_inv_1
cw7 therm7 0 10f
xl8 therm8_load therm8 vdd_cap 0 sg13g2_inv_1
cw8 therm8 0 10f
xl9 therm9_load therm9 vdd_cap 0 sg13g2_inv_1
cw9 therm9 0 10f
xl10 therm10_load therm10 vdd_cap 0 sg13g2_inv_1
cw10 therm10 0 10f
xl11 therm11_load therm11 vdd_cap 0 sg13g2_inv_1
cw11 therm11 0 10f
xl12 therm12_load therm12 vdd_cap 0 sg13g2_inv_1
cw12 therm12 0 10f
xl13 therm13_load therm13 vdd_cap 0 sg13g2_inv_1
cw13 therm13 0 10f
xl14 therm14_load therm14 vdd_cap 0 sg13g2_inv_1
cw14 therm14 0 10f
xl15 therm15_load therm15 vdd_cap 0 sg13g2_inv_1
cw15 therm15 0 10f
xl16 therm16_load therm16 vdd_cap 0 sg13g2_inv_1
cw16 therm16 0 10f
xl17 therm17_load therm17 vdd_cap 0 sg13g2_inv_1
cw17 therm17 0 10f
xl18 therm18_load therm18 vdd_cap 0 sg13g2_inv_1
cw18 therm18 0 10f
xl19 therm19_load therm19 vdd_cap 0 sg13g2_inv_1
cw19 therm19 0 10f
xl20 therm20_load therm20 vdd_cap 0 sg13g2_inv_1
cw20 therm20 0 10f
xl21 therm21_load therm21 vdd_cap 0 sg13g2_inv_1
cw21 therm21 0 10f
xl22 therm22_load therm22 vdd_cap 0 sg13g2_inv_1
cw22 therm22 0 10f
xl23 therm23_load therm23 vdd_cap 0 sg13g2_inv_1
cw23 therm23 0 10f
xl24 therm24_load therm24 vdd_cap 0 sg13g2_inv_1
cw24 therm24 0 10f
xl25 therm25_load therm25 vdd_cap 0 sg13g2_inv_1
cw25 therm25 0 10f
xl26 therm26_load therm26 vdd_cap 0 sg13g2_inv_1
cw26 therm26 0 10f
xl27 therm27_load therm27 vdd_cap 0 sg13g2_inv_1
cw27 therm27 0 10f
xl28 therm28_load therm28 vdd_cap 0 sg13g2_inv_1
cw28 therm28 0 10f
xl29 therm29_load therm29 vdd_cap 0 sg13g2_inv_1
cw29 therm29 0 10f
xl30 therm30_load therm30 vdd_cap 0 sg13g2_inv_1
cw30 therm30 0 10f
xl31 therm31_load therm31 vdd_cap 0 sg13g2_inv_1
cw31 therm31 0 10f
xl32 therm32_load therm32 vdd_cap 0 sg13g2_inv_1
cw32 therm32 0 10f
xl33 therm33_load therm33 vdd_cap 0 sg13g2_inv_1
cw33 therm33 0 10f
xl34 therm34_load therm34 vdd_cap 0 sg13g2_inv_1
cw34 therm34 0 10f
xl35 therm35_load therm35 vdd_cap 0 sg13g2_inv_1
cw35 therm35 0 10f
xl36 therm36_load therm36 vdd_cap 0 sg13g2_inv_1
cw36 therm36 0 10f
xl37 therm37_load therm37 vdd_cap 0 sg13g2_inv_1
cw37 therm37 0 10f
xl38 therm38_load therm38 vdd_cap 0 sg13g2_inv_1
cw38 therm38 0 10f
xl39 therm39_load therm39 vdd_cap 0 sg13g2_inv_1
cw39 therm39 0 10f
xl40 therm40_load therm40 vdd_cap 0 sg13g2_inv_1
cw40 therm40 0 10f
xl41 therm41_load therm41 vdd_cap 0 sg13g2_inv_1
cw41 therm41 0 10f
xl42 therm42_load therm42 vdd_cap 0 sg13g2_inv_1
cw42 therm42 0 10f
xl43 therm43_load therm43 vdd_cap 0 sg13g2_inv_1
cw43 therm43 0 10f
xl44 therm44_load therm44 vdd_cap 0 sg13g2_inv_1
cw44 therm44 0 10f
xl45 therm45_load therm45 vdd_cap 0 sg13g2_inv_1
cw45 therm45 0 10f
xl46 therm46_load therm46 vdd_cap 0 sg13g2_inv_1
cw46 therm46 0 10f
xl47 therm47_load therm47 vdd_cap 0 sg13g2_inv_1
cw47 therm47 0 10f
xl48 therm48_load therm48 vdd_cap 0 sg13g2_inv_1
cw48 therm48 0 10f
xl49 therm49_load therm49 vdd_cap 0 sg13g2_inv_1
cw49 therm49 0 10f
xl50 therm50_load therm50 vdd_cap 0 sg13g2_inv_1
cw50 therm50 0 10f
xl51 therm51_load therm51 vdd_cap 0 sg13g2_inv_1
cw51 therm51 0 10f
xl52 therm52_load therm52 vdd_cap 0 sg13g2_inv_1
cw52 therm52 0 10f
xl53 therm53_load therm53 vdd_cap 0 sg13g2_inv_1
cw53 therm53 0 10f
xl54 therm54_load therm54 vdd_cap 0 sg13g2_inv_1
cw54 therm54 0 10f
xl55 therm55_load therm55 vdd_cap 0 sg13g2_inv_1
cw55 therm55 0 10f
xl56 therm56_load therm56 vdd_cap 0 sg13g2_inv_1
cw56 therm56 0 10f
xl57 therm57_load therm57 vdd_cap 0 sg13g2_inv_1
cw57 therm57 0 10f
xl58 therm58_load therm58 vdd_cap 0 sg13g2_inv_1
cw58 therm58 0 10f
xl59 therm59_load therm59 vdd_cap 0 sg13g2_inv_1
cw59 therm59 0 10f
xl60 therm60_load therm60 vdd_cap 0 sg13g2_inv_1
cw60 therm60 0 10f
xl61 therm61_load therm61 vdd_cap 0 sg13g2_inv_1
cw61 therm61 0 10f
xl62 therm62_load therm62 vdd_cap 0 sg13g2_inv_1
cw62 therm62 0 10f
xl63 therm63_load therm63 vdd_cap 0 sg13g2_inv_1
cw63 therm63 0 10f

.save v(vdd_cap) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15) v(therm16) v(therm17) v(therm18) v(therm19) v(therm20) v(therm21) v(therm22) v(therm23) v(therm24) v(therm25) v(therm26) v(therm27) v(therm28) v(therm29) v(therm30) v(therm31) v(therm32) v(therm33) v(therm34) v(therm35) v(therm36) v(therm37) v(therm38) v(therm39) v(therm40) v(therm41) v(therm42) v(therm43) v(therm44) v(therm45) v(therm46) v(therm47) v(therm48) v(therm49) v(therm50) v(therm51) v(therm52) v(therm53) v(therm54) v(therm55) v(therm56) v(therm57) v(therm58) v(therm59) v(therm60) v(therm61) v(therm62) v(therm63)

* checks
* therm must read 1 below the pattern's tap and 0 from it on, both 90 ns after
* the bank closes and at the end of the hold. A bit counts as wrong unless it
* is within 10 % of its rail.
.control
set num_threads=1
tran 1n 650n 0 5n
* linearize puts every result on a 1 ns grid, so index 210 reads 210 ns
linearize
if length(time) lt 651
  echo capture bank: the transient ended early
else
  let rail = v(vdd_cap)[0]
  let errors = 0
  let k = 0
  while k lt 64
    let bit = v(therm$&k)
    let one = k lt 5
    let errors = errors + one * (bit[210] lt 0.9 * rail) + (1 - one) * (bit[210] gt 0.1 * rail)
    let errors = errors + one * (bit[310] lt 0.9 * rail) + (1 - one) * (bit[310] gt 0.1 * rail)
    let one = k lt 40
    let errors = errors + one * (bit[530] lt 0.9 * rail) + (1 - one) * (bit[530] gt 0.1 * rail)
    let errors = errors + one * (bit[640] lt 0.9 * rail) + (1 - one) * (bit[640] gt 0.1 * rail)
    let k = k + 1
  end
  echo capture_errors = $&errors
end
.endc
.end

* keeprail delay line testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param halt_at=1

* rail through the source impedance
vrail rail 0 {vdd}
rsrc rail vdd 10
cdec vdd 0 100p

* start edge and run, each through a kit buffer
* run falls at halt_at, which the first run leaves past its end
vin in_src 0 pwl(0 0 2n 0 2.1n {vdd})
xbin in in_src vdd 0 sg13g2_buf_1
vrun run_src 0 pwl(0 {vdd} {halt_at} {vdd} {halt_at+0.1n} 0)
xbrun run run_src vdd 0 sg13g2_buf_1

xdut in run last
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33
+ tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49
+ tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ vdd 0 delay_line

* loads as in keeprail.sp
* in and run come from the start and stop trees over 12 and 15 fF of wire.
* last reaches the stop tree's C-element and inverter (3.45 um of gate, taken
* as two inv_1) over 15 fF; each tap drives one capture latch input, taken
* as an inv_1, over about 1 fF.
cwln in 0 12f
cwrun run 0 15f
xll0 last_load0 last vdd 0 sg13g2_inv_1
xll1 last_load1 last vdd 0 sg13g2_inv_1
cwlast last 0 15f
xlt0 tap0_load tap0 vdd 0 sg13g2_inv_1
cwt0 tap0 0 1f
xlt1 tap1_load tap1 vdd 0 sg13g2_inv_1
cwt1 tap1 0 1f
xlt2 tap2_load tap2 vdd 0 sg13g2_inv_1
cwt2 tap2 0 1f
xlt3 tap3_load tap3 vdd 0 sg13g2_inv_1
cwt3 tap3 0 1f
xlt4 tap4_load tap4 vdd 0 sg13g2_inv_1
cwt4 tap4 0 1f
xlt5 tap5_load tap5 vdd 0 sg13g2_inv_1
cwt5 tap5 0 1f
xlt6 tap6_load tap6 vdd 0 sg13g2_inv_1
cwt6 tap6 0 1f
xlt7 tap7_load tap7 vdd 0 sg13g2_inv_1
cwt7 tap7 0 1f
xlt8 tap8_load tap8 vdd 0 sg13g2_inv_1
cwt8 tap8 0 1f
xlt9 tap9_load tap9 vdd 0 sg13g2_inv_1
cwt9 tap9 0 1f
xlt10 tap10_load tap10 vdd 0 sg13g2_inv_1
cwt10 tap10 0 1f
xlt11 tap11_load tap11 vdd 0 sg13g2_inv_1
cwt11 tap11 0 1f
xlt12 tap12_load tap12 vdd 0 sg13g2_inv_1
cwt12 tap12 0 1f
xlt13 tap13_load tap13 vdd 0 sg13g2_inv_1
cwt13 tap13 0 1f
xlt14 tap14_load tap14 vdd 0 sg13g2_inv_1
cwt14 tap14 0 1f
xlt15 tap15_load tap15 vdd 0 sg13g2_inv_1
cwt15 tap15 0 1f
xlt16 tap16_load tap16 vdd 0 sg13g2_inv_1
cwt16 tap16 0 1f
xlt17 tap17_load tap17 vdd 0 sg13g2_inv_1
cwt17 tap17 0 1f
xlt18 tap18_load tap18 vdd 0 sg13g2_inv_1
cwt18 tap18 0 1f
xlt19 tap19_load tap19 vdd 0 sg13g2_inv_1
cwt19 tap19 0 1f
xlt20 tap20_load tap20 vdd 0 sg13g2_inv_1
cwt20 tap20 0 1f
xlt21 tap21_load tap21 vdd 0 sg13g2_inv_1
cwt21 tap21 0 1f
xlt22 tap22_load tap22 vdd 0 sg13g2_inv_1
cwt22 tap22 0 1f
xlt23 tap23_load tap23 vdd 0 sg13g2_inv_1
cwt23 tap23 0 1f
xlt24 tap24_load tap24 vdd 0 sg13g2_inv_1
cwt24 tap24 0 1f
xlt25 tap25_load tap25 vdd 0 sg13g2_inv_1
cwt25 tap25 0 1f
xlt26 tap26_load tap26 vdd 0 sg13g2_inv_1
cwt26 tap26 0 1f
xlt27 tap27_load tap27 vdd 0 sg13g2_inv_1
cwt27 tap27 0 1f
xlt28 tap28_load tap28 vdd 0 sg13g2_inv_1
cwt28 tap28 0 1f
xlt29 tap29_load tap29 vdd 0 sg13g2_inv_1
cwt29 tap29 0 1f
xlt30 tap30_load tap30 vdd 0 sg13g2_inv_1
cwt30 tap30 0 1f
xlt31 tap31_load tap31 vdd 0 sg13g2_inv_1
cwt31 tap31 0 1f
xlt32 tap32_load tap32 vdd 0 sg13g2_inv_1
cwt32 tap32 0 1f
xlt33 tap33_load tap33 vdd 0 sg13g2_inv_1
cwt33 tap33 0 1f
xlt34 tap34_load tap34 vdd 0 sg13g2_inv_1
cwt34 tap34 0 1f
xlt35 tap35_load tap35 vdd 0 sg13g2_inv_1
cwt35 tap35 0 1f
xlt36 tap36_load tap36 vdd 0 sg13g2_inv_1
cwt36 tap36 0 1f
xlt37 tap37_load tap37 vdd 0 sg13g2_inv_1
cwt37 tap37 0 1f
xlt38 tap38_load tap38 vdd 0 sg13g2_inv_1
cwt38 tap38 0 1f
xlt39 tap39_load tap39 vdd 0 sg13g2_inv_1
cwt39 tap39 0 1f
xlt40 tap40_load tap40 vdd 0 sg13g2_inv_1
cwt40 tap40 0 1f
xlt41 tap41_load tap41 vdd 0 sg13g2_inv_1
cwt41 tap41 0 1f
xlt42 tap42_load tap42 vdd 0 sg13g2_inv_1
cwt42 tap42 0 1f
xlt43 tap43_load tap43 vdd 0 sg13g2_inv_1
cwt43 tap43 0 1f
xlt44 tap44_load tap44 vdd 0 sg13g2_inv_1
cwt44 tap44 0 1f
xlt45 tap45_load tap45 vdd 0 sg13g2_inv_1
cwt45 tap45 0 1f
xlt46 tap46_load tap46 vdd 0 sg13g2_inv_1
cwt46 tap46 0 1f
xlt47 tap47_load tap47 vdd 0 sg13g2_inv_1
cwt47 tap47 0 1f
xlt48 tap48_load tap48 vdd 0 sg13g2_inv_1
cwt48 tap48 0 1f
xlt49 tap49_load tap49 vdd 0 sg13g2_inv_1
cwt49 tap49 0 1f
xlt50 tap50_load tap50 vdd 0 sg13g2_inv_1
cwt50 tap50 0 1f
xlt51 tap51_load tap51 vdd 0 sg13g2_inv_1
cwt51 tap51 0 1f
xlt52 tap52_load tap52 vdd 0 sg13g2_inv_1
cwt52 tap52 0 1f
xlt53 tap53_load tap53 vdd 0 sg13g2_inv_1
cwt53 tap53 0 1f
xlt54 tap54_load tap54 vdd 0 sg13g2_inv_1
cwt54 tap54 0 1f
xlt55 tap55_load tap55 vdd 0 sg13g2_inv_1
cwt55 tap55 0 1f
xlt56 tap56_load tap56 vdd 0 sg13g2_inv_1
cwt56 tap56 0 1f
xlt57 tap57_load tap57 vdd 0 sg13g2_inv_1
cwt57 tap57 0 1f
xlt58 tap58_load tap58 vdd 0 sg13g2_inv_1
cwt58 tap58 0 1f
xlt59 tap59_load tap59 vdd 0 sg13g2_inv_1
cwt59 tap59 0 1f
xlt60 tap60_load tap60 vdd 0 sg13g2_inv_1
cwt60 tap60 0 1f
xlt61 tap61_load tap61 vdd 0 sg13g2_inv_1
cwt61 tap61 0 1f
xlt62 tap62_load tap62 vdd 0 sg13g2_inv_1
cwt62 tap62 0 1f
xlt63 tap63_load tap63 vdd 0 sg13g2_inv_1
cwt63 tap63 0 1f

.save v(last) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9)
+ v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19)
+ v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29)
+ v(tap30) v(tap31) v(tap32) v(tap33) v(tap34) v(tap35) v(tap36) v(tap37) v(tap38) v(tap39)
+ v(tap40) v(tap41) v(tap42) v(tap43) v(tap44) v(tap45) v(tap46) v(tap47) v(tap48) v(tap49)
+ v(tap50) v(tap51) v(tap52) v(tap53) v(tap54) v(tap55) v(tap56) v(tap57) v(tap58) v(tap59)
+ v(tap60) v(tap61) v(tap62) v(tap63)

.control
let rail = @vrail[dc]
let half = rail / 2
let high = 0.9 * rail

* run the edge to the last tap
stop when v(tap63) > $&high
tran 0.05n 2u 0 1n

* time each tap; a failed meas keeps its old value, so clear it first
let arrival = vector(64)
let missing = 0
let i = 0
while i < 64
  let edge = -1
  meas tran edge when v(tap$&i)=$&half cross=1
  if edge < 0
    let missing = missing + 1
  end
  let arrival[i] = edge
  let i = i + 1
end

* tap stages, and the run of equally spaced taps that each tap belongs to:
* 1 every stage from 27 to 61, 2 every stage from 64 to 72, past the halt
* gate, 3 every third stage from 74 to 128; 0 for the halt gate's own tap
compose stage values 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52
+ 53 54 55 56 57 58 59 60 61 63 64 65 66 67 68 69 70 71 72 74 77 80 83 86 89 92 95 98 101 104 107
+ 110 113 116 119 122 125 128
compose group values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 2 2 2
+ 2 2 2 2 2 2 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3
let odd = stage - 2 * floor(stage / 2)

* fit each run by least squares with one slope and one intercept per
* edge direction, and keep the largest residual in that run's stages
if missing = 0
  let worst = 0
  foreach s 1 2 3
    let kc = 0 * stage
    let tc = 0 * stage
    foreach q 0 1
      let m = (group eq $s) * (odd eq $q)
      let n = mean(m) * length(m)
      if n > 0
        let kc = kc + m * (stage - mean(m * stage) * length(m) / n)
        let tc = tc + m * (arrival - mean(m * arrival) * length(m) / n)
      end
    end
    let slope = mean(kc * tc) / mean(kc * kc)
    let off = vecmax(abs(tc - slope * kc) * (group eq $s)) / slope
    if off > worst
      let worst = off
    end
  end
  * mean stage delay from tap0 to tap34, stages 27 and 61, both falling
  let tps = (arrival[34] - arrival[0]) / (61 - 27) * 1e12
  echo "t_stage_ps = $&tps"
  echo "tap_error_stages = $&worst"
else
  echo "$&missing taps never switched"
end

* run again with run pulled low as the edge passes tap0, and follow it as
* long as the edge took to the last tap
let halt = arrival[0]
let finish = arrival[63] * 1.05
delete all
alterparam halt_at = $&halt
reset
tran 0.05n $&finish 0 1n

* the edge must still reach last; from the halt gate on, no tap may move
let reached = vecmax(v(last)) - vecmin(v(last)) > half
let moved = 0
let i = 35
while i < 64
  if vecmax(v(tap$&i)) - vecmin(v(tap$&i)) > half
    let moved = 1
  end
  let i = i + 1
end
if reached
  echo "halt_errors = $&moved"
else
  echo "the edge never reached last with run low"
end
.endc
.end

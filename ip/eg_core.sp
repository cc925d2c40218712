* keeprail event generator core

.subckt eg_core pre_n wl wen wen_n dat datb hold0 hold1 rs_n bli blbi vdd vss

* 6T cell
* The read discharges a bitline through access and pull-down in series, and
* that stack sets the race. 2 um keeps its threshold sigma near 7.6 mV.
xpd0 q qb vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xpd1 qb q vss vss sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xax0 bl wl q vss sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xax1 blb wl qb vss sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
* weak pull-ups: long enough that a bitline at 0.3 vdd writes through the
* access device at sf and -40 C
xpu0 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpu1 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bitline capacitors, kit MIM
* 18 um sets t_eg where the tap plan expects it with the control's
* drivers sized to their loads, about 0.55 pF with the bitline's wire.
xcbl bl vss cap_cmim w=18u l=18u
xcblb blb vss cap_cmim w=18u l=18u

* precharge
* 8 um each: the bitlines still start the read at the rail at every
* corner, and wider devices cost charge on pre_n and wen at every conversion.
xpre0 bl pre_n vdd vdd sg13_lv_pmos w=8.0u l=0.13u as=2.720p ad=2.720p ps=16.68u pd=16.68u
xpre1 blb pre_n vdd vdd sg13_lv_pmos w=8.0u l=0.13u as=2.720p ad=2.720p ps=16.68u pd=16.68u

* write driver, bl to dat and blb to its inverse while wen is high
xwn0 bl datb wn0 vss sg13_lv_nmos w=8.0u l=0.13u as=2.720p ad=2.720p ps=16.68u pd=16.68u
xwe0 wn0 wen vss vss sg13_lv_nmos w=8.0u l=0.13u as=2.720p ad=2.720p ps=16.68u pd=16.68u
xwn1 blb dat wn1 vss sg13_lv_nmos w=8.0u l=0.13u as=2.720p ad=2.720p ps=16.68u pd=16.68u
xwe1 wn1 wen vss vss sg13_lv_nmos w=8.0u l=0.13u as=2.720p ad=2.720p ps=16.68u pd=16.68u
* pMOS only holds the high side, which is precharged except after reset
xwp0 bl datb wp0 vdd sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xwq0 wp0 wen_n vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xwp1 blb dat wp1 vdd sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xwq1 wp1 wen_n vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u

* write detector inputs, the cell's two sides
xsqn qi q vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsqp qi q vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xsbn qbi qb vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsbp qbi qb vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* hold1: q high and qb low, hold0: the reverse
xh1a hold1 qi vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh1b hold1 qb vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh1c h1m qi vdd vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xh1d hold1 qb h1m vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xh0a hold0 qbi vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh0b hold0 q vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh0c h0m qbi vdd vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xh0d hold0 q h0m vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* restore detector, both bitlines high
* Strong pMOS against a narrow nMOS stack lifts the trip to about 0.7 vdd.
xrsn1 rs_n bl rsm vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrsn2 rsm blb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrsp1 rs_n bl vdd vdd sg13_lv_pmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u
xrsp2 rs_n blb vdd vdd sg13_lv_pmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u

* read detector inputs, one a bitline
* A pMOS four times the nMOS lifts the trip, so that the word line drops
* before the bitline has swung far. The read still ends at 0.13 vdd at
* ss_cold, 0.6 V, because the inverter lags the bitline near threshold.
xrdn0 bli bl vss vss sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xrdp0 bli bl vdd vdd sg13_lv_pmos w=4.80u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xrdn1 blbi blb vss vss sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xrdp1 blbi blb vdd vdd sg13_lv_pmos w=4.80u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
.ends eg_core

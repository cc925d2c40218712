* keeprail event generator
.include gates.sp

.subckt eventgen go rst_n stop rbit vdd vss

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
xcbl bl vss cap_cmim w=20u l=20u
xcblb blb vss cap_cmim w=20u l=20u

* precharge
* 16 um against the 2 um stack: the restore stays a small share of the cycle
xpre0 bl pre_n vdd vdd sg13_lv_pmos w=16.0u l=0.13u as=5.440p ad=5.440p ps=32.68u pd=32.68u
xpre1 blb pre_n vdd vdd sg13_lv_pmos w=16.0u l=0.13u as=5.440p ad=5.440p ps=32.68u pd=32.68u

* write driver, bl to dat and blb to its inverse while wen is high
* nMOS 16 um in series with the enable: the write takes well under a fifth of the read
xwn0 bl datb wn0 vss sg13_lv_nmos w=16.0u l=0.13u as=5.440p ad=5.440p ps=32.68u pd=32.68u
xwe0 wn0 wen vss vss sg13_lv_nmos w=16.0u l=0.13u as=5.440p ad=5.440p ps=32.68u pd=32.68u
xwn1 blb dat wn1 vss sg13_lv_nmos w=16.0u l=0.13u as=5.440p ad=5.440p ps=32.68u pd=32.68u
xwe1 wn1 wen vss vss sg13_lv_nmos w=16.0u l=0.13u as=5.440p ad=5.440p ps=32.68u pd=32.68u
* pMOS only holds the high side, which is precharged except after reset
xwp0 bl datb wp0 vdd sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xwq0 wp0 wen_n vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xwp1 blb dat wp1 vdd sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xwq1 wp1 wen_n vdd vdd sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u

* write detector, the cell holds dat
xsq q qi vdd vss kr_inv
xsqb qb qbi vdd vss kr_inv
xh1 qi qb hold1 vdd vss kr_nor2
xh0 qbi q hold0 vdd vss kr_nor2
xwd dat hold1 datb hold0 wd_n vdd vss kr_aoi22
xwdi wd_n wd vdd vss kr_inv

* restore detector, both bitlines high
* Strong pMOS and a long nMOS stack lift the trip to about 0.7 vdd; no gate
* reaches 0.85 vdd at 1.2 V, so the dwell below holds precharge on longer.
xrsn1 rs_n bl rsm vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrsn2 rsm blb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrsp1 rs_n bl vdd vdd sg13_lv_pmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u
xrsp2 rs_n blb vdd vdd sg13_lv_pmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u
xrsi rs_n rs vdd vss kr_inv

* restore dwell
* Precharge stays on for eight more gate delays after the trip, so the read
* starts above 0.9 vdd. This is a timing assumption; the benches print the
* bitline level at read start.
xdw1 rs dw1 vdd vss kr_inv
xdw2 dw1 dw2 vdd vss kr_inv
xdw3 dw2 dw3 vdd vss kr_inv
xdw4 dw3 dw4 vdd vss kr_inv
xdw5 dw4 dw5 vdd vss kr_inv
xdw6 dw5 dw6 vdd vss kr_inv
xdw7 dw6 dw7 vdd vss kr_inv
xdw8 dw7 dw8 vdd vss kr_inv
xdwi dw8 dw8_n vdd vss kr_inv
* restored: trip, dwell and word line low; falls at once with the trip
xrsd rs_n dw8_n wl rsd vdd vss kr_nor3

* read detector, either bitline low
* Low-trip inverters, weak pMOS against a wide nMOS, trip near 0.4 vdd.
xrdn0 bli bl vss vss sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xrdp0 bli bl vdd vdd sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrdn1 blbi blb vss vss sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xrdp1 blbi blb vdd vdd sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrdo bli blbi rdd_n vdd vss kr_nor2
xrdi rdd_n rdd vdd vss kr_inv

* controller
* a: write done, b: restored after the write, stop: read done.
* Each phase ends on a completion, and each completion also sees the word
* line and precharge in the state that the phase needs.
xca go wd rst_n a vdd vss kr_celem
xcb a rsd rst_n b vdd vss kr_celem
xcs b rdd rst_n stop_i vdd vss kr_celem

* requests
xai a a_n vdd vss kr_inv
xwr go a_n wr_n vdd vss kr_nand2
xsi stop_i stop_n vdd vss kr_inv
xrd b stop_n rd_n vdd vss kr_nand2
xbg b go bg_n vdd vss kr_nand2
xrst rst_n rst vdd vss kr_inv

* precharge on only in idle, restore and return, with wl seen low
xpq1 wr_n bg_n pq1 vdd vss kr_nand2
xpq2 pq1 rst wl pre_on vdd vss kr_nor3
xpb1 pre_on pb1 vdd vss kr_inv
xpb2 pb1 pb2 vdd vss kr_inv4
xpb3 pb2 pre_n vdd vss kr_inv16
xpoff pre_n pre_off_n vdd vss kr_inv

* word line: precharge seen off, and write, read or reset
xwq wr_n rd_n rst_n wq vdd vss kr_nand3
xwqi wq wq_n vdd vss kr_inv
xwl1 wq_n pre_off_n wl1 vdd vss kr_nor2
xwlb1 wl1 wl2 vdd vss kr_inv
xwlb2 wl2 wl vdd vss kr_inv4

* write driver enable: precharge seen off, and write or reset
xeq wr_n rst_n eq vdd vss kr_nand2
xeqi eq eq_n vdd vss kr_inv
xen eq_n pre_off_n wen0 vdd vss kr_nor2
xenb1 wen0 wen_n vdd vss kr_inv4
xenb2 wen_n wen vdd vss kr_inv4

* write data, 0 during reset
xdat rbit_n rst_n dat0 vdd vss kr_nand2
xdatb1 dat0 dat vdd vss kr_inv4
xdatb2 dat datb vdd vss kr_inv4

* read-back latch, set when blb fell and reset when bl fell, during the read
xrw rd_n rdwin vdd vss kr_inv
xsets blbi rdwin set_n vdd vss kr_nand2
xrsts bli rdwin clr_n vdd vss kr_nand2
xrl1 set_n rbit_n rbit_i vdd vss kr_nand2
xrl2 clr_n rst_n rbit_i rbit_n vdd vss kr_nand3

* outputs
xso stop_n stop vdd vss kr_inv4
xro rbit_n rbit vdd vss kr_inv
.ends eventgen

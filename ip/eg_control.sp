* keeprail event generator control
.include gates.sp

.subckt eg_control go rst_n stop rbit ready pre_n wl wen wen_n dat datb
+ hold0 hold1 rs_n bli blbi vdd vss

* write detector, the cell holds dat
xwd dat hold1 datb hold0 wd_n vdd vss kr_aoi22
xwdi wd_n wd vdd vss kr_inv2

* restored: trip and word line low, after a write; falls at once
* with the trip or with a, so b can fall in the return phase while the
* bitlines are already restored
* No dwell follows the trip. Precharge stays on while b, the read request
* and the precharge driver answer, and that path alone brings the bitlines
* above 0.95 vdd before the read. This is a timing assumption, and the
* event generator's bench prints the bitline level at read start.
xrsd rs_n wl rsd0 vdd vss kr_nor2
xrsdi rsd0 rsd0_n vdd vss kr_inv2
xrsda rsd0_n a_n rsd vdd vss kr_nor2x2

* read detector, either bitline low
xrdo bli blbi rdd_n vdd vss kr_nor2
xrdi rdd_n rdd vdd vss kr_inv2

* controller
* a: write done, b: restored after the write, stop: read done.
* Each phase ends on a completion, and each completion also sees the word
* line and precharge in the state that the phase needs.
* The C-elements and the gates on the loop from go to stop have twice the
* base drive, so that the drawn wires keep the schematic's t_eg.
xca go wd rst_n a vdd vss kr_celem2
xcb a rsd rst_n b vdd vss kr_celem2
xcs b rdd rst_n stop_i vdd vss kr_celem2

* requests
xai a a_n vdd vss kr_inv2
xwr go a_n wr_n vdd vss kr_nand2x2
xsi stop_i stop_n vdd vss kr_inv2
xrd b stop_n rd_n vdd vss kr_nand2x2
xbg b go stop_n bg_n vdd vss kr_nand3x2
xrst rst_n rst vdd vss kr_inv

* precharge on in idle, restore, hold and return, with wl seen low
* Restoring the bitlines as soon as stop rises keeps the read detectors out
* of their crowbar region while the node holds go high.
xpq1 wr_n bg_n pq1 vdd vss kr_nand2x2
xpq2 pq1 rst wl pre_on vdd vss kr_nor3
* The two 8 um precharge gates and their wire take about 25 fF, a fanout
* of seven for a four-times driver. A sixteen-times one spent as much
* charge on its own drains as on the load.
xpb1 pre_on pb1 vdd vss kr_inv2
xpb2 pb1 pb2 vdd vss kr_inv2
xpb3 pb2 pre_n vdd vss kr_inv4
xpoff pre_n pre_off_n vdd vss kr_inv2

* word line: precharge seen off, and write, read or reset
* The read cut drops it as soon as a bitline crosses the read trip in the
* read phase, before the C-element has answered, so the bitline stops above
* ground (near 0.4 vdd at 1.32 V, lower at 0.6 V) instead of running to it.
xwq wr_n rd_n rst_n wq vdd vss kr_nand3x2
xwqi wq wq_n vdd vss kr_inv2
xwl1 wq_n pre_off_n wlrq vdd vss kr_nor2x2
xwl2 wlrq wlrq_n vdd vss kr_inv2
xwl wlrq_n b bli blbi wl vdd vss kr_wldrv

* write driver enable: precharge seen off, and write or reset
xeq wr_n rst_n eq vdd vss kr_nand2x2
xeqi eq eq_n vdd vss kr_inv2
xen eq_n pre_off_n wen0 vdd vss kr_nor2x2
xenb1 wen0 wen_n vdd vss kr_inv4
xenb2 wen_n wen vdd vss kr_inv4

* ready after reset
* Set once reset has ended with the enable low and both bitlines above the
* restore trip, and held until the next reset. The start tree launches
* nothing before it, so a start held high through a reset cannot begin a
* write on stale data or on empty bitlines.
xrdy wen rs_n settled vdd vss kr_nor2
xarm rst_n settled rst_n armed vdd vss kr_celem
xrdyb1 armed ready_n vdd vss kr_inv
xrdyb2 ready_n ready vdd vss kr_inv

* write data, held at 0 until ready
xdat rbit_n armed dat0 vdd vss kr_nand2
* dat changes once a conversion, well ahead of the write, so a two-times
* driver is enough for its 8 um and 2 um gates.
xdatb1 dat0 dat vdd vss kr_inv2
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
.ends eg_control

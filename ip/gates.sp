* keeprail logic gates
* Junction areas follow one rule: as = ad = W * 0.34 um, ps = pd = 2 W + 0.68 um.
* Every gate runs from the monitored rail, down to 0.6 V at ss and -40 C, so
* pMOS devices are 1.5 times the nMOS width and no gate has more than two in series
* on its pull-up side except where noted.

* inverter
.subckt kr_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp y a vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
.ends kr_inv

* inverter, four times the drive
.subckt kr_inv4 a y vdd vss
* one finger each; drives bitline switches and tree branches
xn y a vss vss sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp y a vdd vdd sg13_lv_pmos w=1.80u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
.ends kr_inv4

* two-input nand
.subckt kr_nand2 a b y vdd vss
* series nMOS doubled to keep the fall near the inverter's
xna y a m vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnb m b vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpa y a vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xpb y b vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
.ends kr_nand2

* two-input nor
.subckt kr_nor2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb y b vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa m a vdd vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xpb y b m vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
.ends kr_nor2

* three-input nor
.subckt kr_nor3 a b c y vdd vss
* three pMOS in series: used only where its output may rise slowly
xna y a vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb y b vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc y c vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa m1 a vdd vdd sg13_lv_pmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u
xpb m2 b m1 vdd sg13_lv_pmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u
xpc y c m2 vdd sg13_lv_pmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u
.ends kr_nor3

* and-or-invert, y = not (a1 a2 + b1 b2)
.subckt kr_aoi22 a1 a2 b1 b2 y vdd vss
xna1 y a1 ma vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xna2 ma a2 vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnb1 y b1 mb vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnb2 mb b2 vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpa1 mp a1 vdd vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xpa2 mp a2 vdd vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xpb1 y b1 mp vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xpb2 y b2 mp vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
.ends kr_aoi22

* Muller C-element with reset, y = 0 while rn is low
* Static form: the output holds through its own feedback pair, never
* through a weak keeper, so it needs no ratio at 0.6 V.
.subckt kr_celem a b rn y vdd vss
* pull-down, a and b or y and (a or b)
xn1 x a n1 vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn2 n1 b nr vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn3 x y n2 vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn4 n2 a nr vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn5 n2 b nr vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xnr nr rn vss vss sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* pull-up, mirror of the pull-down
xp1 x a p1 vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xp2 p1 b vdd vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xp3 x y p2 vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xp4 p2 a vdd vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xp5 p2 b vdd vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* reset lifts x, so y falls
xpr x rn vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* output
xni y x vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpi y x vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
.ends kr_celem

* three-input nand
.subckt kr_nand3 a b c y vdd vss
xna y a m1 vss sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnb m1 b m2 vss sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnc m2 c vss vss sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xpa y a vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xpb y b vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xpc y c vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
.ends kr_nand3

* word-line driver, y = not (rq_n or (b and (c or d)))
* The read cut (b and a low bitline, c or d) pulls the word line down in
* one stage; the rise is slow through three pMOS in series and is not timed.
.subckt kr_wldrv rq_n b c d y vdd vss
xnr y rq_n vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnb y b m vss sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnc m c vss vss sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnd m d vss vss sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpr p1 rq_n vdd vdd sg13_lv_pmos w=2.70u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u
xpb y b p1 vdd sg13_lv_pmos w=2.70u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u
xpc p2 c p1 vdd sg13_lv_pmos w=2.70u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u
xpd y d p2 vdd sg13_lv_pmos w=2.70u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u
.ends kr_wldrv

* inverter, twice the drive
.subckt kr_inv2 a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp y a vdd vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
.ends kr_inv2

* two-input nand, twice the drive
.subckt kr_nand2x2 a b y vdd vss
xna y a m vss sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnb m b vss vss sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpa y a vdd vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xpb y b vdd vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
.ends kr_nand2x2

* three-input nand, twice the drive
.subckt kr_nand3x2 a b c y vdd vss
xna y a m1 vss sg13_lv_nmos w=1.80u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xnb m1 b m2 vss sg13_lv_nmos w=1.80u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xnc m2 c vss vss sg13_lv_nmos w=1.80u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xpa y a vdd vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xpb y b vdd vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xpc y c vdd vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
.ends kr_nand3x2

* two-input nor, twice the drive
.subckt kr_nor2x2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnb y b vss vss sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpa m a vdd vdd sg13_lv_pmos w=1.80u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xpb y b m vdd sg13_lv_pmos w=1.80u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
.ends kr_nor2x2

* Muller C-element with reset, stronger set and output
* Set stacks are doubled and the output inverter tripled for the long drawn
* nets a and b. The hold devices keep the base size, since they never switch
* the output, so the inputs see little more load.
.subckt kr_celem2 a b rn y vdd vss
* pull-down, a and b or y and (a or b)
xn1 x a n1 vss sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xn2 n1 b nr vss sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xn3 x y n2 vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn4 n2 a nr vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xn5 n2 b nr vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xnr nr rn vss vss sg13_lv_nmos w=1.80u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
* pull-up, mirror of the pull-down
xp1 x a p1 vdd sg13_lv_pmos w=1.80u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xp2 p1 b vdd vdd sg13_lv_pmos w=1.80u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xp3 x y p2 vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xp4 p2 a vdd vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xp5 p2 b vdd vdd sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* reset lifts x, so y falls
xpr x rn vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* output
xni y x vss vss sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xpi y x vdd vdd sg13_lv_pmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u
.ends kr_celem2

* ----------------------------------------------------------------------------
* replica.spice : calibration replica integrator and divider
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Divider units
* ----------------------------------------------------------------------------
* Every tap sits on a unit boundary, so the fixed contact resistance of rppd
* scales with the unit count and the tap ratios hold at every corner.
.subckt replica_r1 a b vss
XR1 a b vss rppd w=2u l=1.33u b=0          $ 207 ohm, 720 units draw 6 uA
.ends replica_r1

.subckt replica_r4 a b vss
X1 a  n1 vss replica_r1
X2 n1 n2 vss replica_r1
X3 n2 n3 vss replica_r1
X4 n3 b  vss replica_r1
.ends replica_r4

.subckt replica_r16 a b vss
X1 a  n1 vss replica_r4
X2 n1 n2 vss replica_r4
X3 n2 n3 vss replica_r4
X4 n3 b  vss replica_r4
.ends replica_r16

.subckt replica_r64 a b vss
X1 a  n1 vss replica_r16
X2 n1 n2 vss replica_r16
X3 n2 n3 vss replica_r16
X4 n3 b  vss replica_r16
.ends replica_r64

* ----------------------------------------------------------------------------
* Switches and gates
* ----------------------------------------------------------------------------
* The PMOS carries the switch at the slow corner, where the nodes sit
* within 0.25 V of vdd and the NMOS is barely on.
.subckt replica_tg a b on off vdd vss
XN a on  b vss sg13_lv_nmos w=1u l=0.13u    $ gate and output paths, nA only
XP a off b vdd sg13_lv_pmos w=2u l=0.13u
.ends replica_tg

.subckt replica_tgw a b on off vdd vss
XN a on  b vss sg13_lv_nmos w=2u l=0.13u    $ reset paths, under 4 kohm at slow
XP a off b vdd sg13_lv_pmos w=4u l=0.13u
.ends replica_tgw

* Logic NMOS at 0.15 square. At ff, 105 C an lv NMOS at zero VGS leaks
* about 30 nA per square.
.subckt replica_inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=0.3u l=2u     $ leakage, edges need no speed
XP y a vdd vdd sg13_lv_pmos w=0.5u l=1u
.ends replica_inv

.subckt replica_nor2 a b y vdd vss
XNA y  a vss vss sg13_lv_nmos w=0.3u l=2u
XNB y  b vss vss sg13_lv_nmos w=0.3u l=2u
XPA p1 a vdd vdd sg13_lv_pmos w=1u l=1u
XPB y  b p1  vdd sg13_lv_pmos w=1u l=1u
.ends replica_nor2

.subckt replica_nor3 a b c y vdd vss
XNA y  a vss vss sg13_lv_nmos w=0.3u l=2u
XNB y  b vss vss sg13_lv_nmos w=0.3u l=2u
XNC y  c vss vss sg13_lv_nmos w=0.3u l=2u
XPA p1 a vdd vdd sg13_lv_pmos w=1.5u l=1u
XPB p2 b p1  vdd sg13_lv_pmos w=1.5u l=1u
XPC y  c p2  vdd sg13_lv_pmos w=1.5u l=1u
.ends replica_nor3

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------
.subckt replica vref rst inta join intb pd out_a out_b vbn vdd vss

* phase decode
XI1 pd    en     vdd vss replica_inv
XI2 rst   rst_b  vdd vss replica_inv
XI3 inta  inta_b vdd vss replica_inv
XI4 intb  intb_b vdd vss replica_inv
XG1 inta intb          short         vdd vss replica_nor2
XI5 short short_b      vdd vss replica_inv
XG2 rst  inta intb     park          vdd vss replica_nor3
XI6 park  park_b       vdd vss replica_inv
XG3 rst  inta join     free_cal      vdd vss replica_nor3
XI7 free_cal hold_cal  vdd vss replica_inv
XG4 rst  pd            clear_b       vdd vss replica_nor2
XI8 clear_b clear      vdd vss replica_inv
XG5 hold_cal pd        free          vdd vss replica_nor2
XI9 free  hold         vdd vss replica_inv

* divider, 720 units: vn 556, cm 560, vp 564, r_lo 576, r_mid 612, step 702
XMS top pd vref vdd sg13_lv_pmos w=10u l=0.13u   $ 0.2% of the string, ratios unaffected
XD1  vss d64a vss replica_r64
XD2  d64a d64b vss replica_r64
XD3  d64b d64c vss replica_r64
XD4  d64c d64d vss replica_r64
XD5  d64d d64e vss replica_r64
XD6  d64e d64f vss replica_r64
XD7  d64f d64g vss replica_r64
XD8  d64g d512 vss replica_r64
XD9  d512 d528 vss replica_r16
XD10 d528 d544 vss replica_r16
XD11 d544 d548 vss replica_r4
XD12 d548 d552 vss replica_r4
XD13 d552 vn   vss replica_r4
XD14 vn   cm   vss replica_r4
XD15 cm   vp   vss replica_r4
XD16 vp   d568 vss replica_r4
XD17 d568 d572 vss replica_r4
XD18 d572 rlo  vss replica_r4
XD19 rlo  d592 vss replica_r16
XD20 d592 d608 vss replica_r16
XD21 d608 rmid vss replica_r4
XD22 rmid  d676  vss replica_r64
XD23 d676  d692  vss replica_r16
XD24 d692  d696  vss replica_r4
XD25 d696  d700  vss replica_r4
XD26 d700  d701  vss replica_r1
XD27 d701  rstep vss replica_r1
XD28 rstep d718  vss replica_r16
XD29 d718  d719  vss replica_r1
XD30 d719  top   vss replica_r1

* Thevenin of r_mid raised to that of r_lo (23.9 kohm), so the cell's
* current during a reset shifts CA and CB alike.
XRS rmid rm vss rppd w=1u l=18.6u b=0       $ 4.8 kohm

* input switches
XS1 cm gp short short_b vdd vss replica_tg
XS2 cm gn short short_b vdd vss replica_tg
XS3 vp gp inta  inta_b vdd vss replica_tg
XS4 vn gn inta  inta_b vdd vss replica_tg
XS5 vn gp intb  intb_b vdd vss replica_tg
XS6 vp gn intb  intb_b vdd vss replica_tg

* output switches
* The cell output is parked on r_mid through join and compare, so it never
* floats against the held capacitors. Powered down, CA and CB are held on
* the idle divider at vss, so no node of the block floats.
XS7  out rlo   rst  rst_b  vdd vss replica_tgw
XS8  out rm    park park_b vdd vss replica_tgw
XS9  out out_a inta inta_b vdd vss replica_tg
XS10 out out_b intb intb_b vdd vss replica_tg
XS11 out_a rlo clear clear_b vdd vss replica_tgw
XS12 out_b rm  hold free   vdd vss replica_tgw

* threshold step on CA
* The threshold is split between the start of CB on r_mid, 36 units above
* r_lo, and a step of 65 units that CI gives CA from the 702-unit tap when
* intb starts, after CA has left the cell. The halves then run the cell
* output over nearly the same range, with CB's about 18 mV below CA's on
* average. The cell's output conductance then lowers the decision by about
* 0.9 go/gm, as the filter's own cells lower its cutoff, so the code
* follows the filter over supply and temperature. With the earlier window of r_lo to r_hi the halves ran
* Vth/2 apart, and go Vth / (4 gm Vs), 8 to 10%, entered the decision with
* the opposite sign.
XS13 ci  rstep hold_cal free_cal vdd vss replica_tgw
XS14 ci  vss free_cal hold_cal vdd vss replica_tgw

* transconductor, a copy of gm1
XGM gp gn out vbn en vdd vss gm_cell

* integrating capacitors, units of the core's C1 (layout/replica.py)
* CA and CI make 62 units, twice C1's 31. With the switches, the cell
* output and the drawn wiring the node totals come to 12.38 pF at tt, and
* 12.52 pF with the comparator input (balance and replica benches,
* extracted). CI sets the step, the tap's 702 units times CI over the node
* total, and CIB is its twin on CB with the lower plate held, so the totals
* match. The step was re-centred on the whole bench at tt.
XCA1   out_a vss cap_cmim w=11.21u l=11.21u   $ 56 units, 10.66 pF drawn
XCA2   out_a vss cap_cmim w=11.21u l=11.21u
XCA3   out_a vss cap_cmim w=11.21u l=11.21u
XCA4   out_a vss cap_cmim w=11.21u l=11.21u
XCA5   out_a vss cap_cmim w=11.21u l=11.21u
XCA6   out_a vss cap_cmim w=11.21u l=11.21u
XCA7   out_a vss cap_cmim w=11.21u l=11.21u
XCA8   out_a vss cap_cmim w=11.21u l=11.21u
XCA9   out_a vss cap_cmim w=11.21u l=11.21u
XCA10  out_a vss cap_cmim w=11.21u l=11.21u
XCA11  out_a vss cap_cmim w=11.21u l=11.21u
XCA12  out_a vss cap_cmim w=11.21u l=11.21u
XCA13  out_a vss cap_cmim w=11.21u l=11.21u
XCA14  out_a vss cap_cmim w=11.21u l=11.21u
XCA15  out_a vss cap_cmim w=11.21u l=11.21u
XCA16  out_a vss cap_cmim w=11.21u l=11.21u
XCA17  out_a vss cap_cmim w=11.21u l=11.21u
XCA18  out_a vss cap_cmim w=11.21u l=11.21u
XCA19  out_a vss cap_cmim w=11.21u l=11.21u
XCA20  out_a vss cap_cmim w=11.21u l=11.21u
XCA21  out_a vss cap_cmim w=11.21u l=11.21u
XCA22  out_a vss cap_cmim w=11.21u l=11.21u
XCA23  out_a vss cap_cmim w=11.21u l=11.21u
XCA24  out_a vss cap_cmim w=11.21u l=11.21u
XCA25  out_a vss cap_cmim w=11.21u l=11.21u
XCA26  out_a vss cap_cmim w=11.21u l=11.21u
XCA27  out_a vss cap_cmim w=11.21u l=11.21u
XCA28  out_a vss cap_cmim w=11.21u l=11.21u
XCA29  out_a vss cap_cmim w=11.21u l=11.21u
XCA30  out_a vss cap_cmim w=11.21u l=11.21u
XCA31  out_a vss cap_cmim w=11.21u l=11.21u
XCA32  out_a vss cap_cmim w=11.21u l=11.21u
XCA33  out_a vss cap_cmim w=11.21u l=11.21u
XCA34  out_a vss cap_cmim w=11.21u l=11.21u
XCA35  out_a vss cap_cmim w=11.21u l=11.21u
XCA36  out_a vss cap_cmim w=11.21u l=11.21u
XCA37  out_a vss cap_cmim w=11.21u l=11.21u
XCA38  out_a vss cap_cmim w=11.21u l=11.21u
XCA39  out_a vss cap_cmim w=11.21u l=11.21u
XCA40  out_a vss cap_cmim w=11.21u l=11.21u
XCA41  out_a vss cap_cmim w=11.21u l=11.21u
XCA42  out_a vss cap_cmim w=11.21u l=11.21u
XCA43  out_a vss cap_cmim w=11.21u l=11.21u
XCA44  out_a vss cap_cmim w=11.21u l=11.21u
XCA45  out_a vss cap_cmim w=11.21u l=11.21u
XCA46  out_a vss cap_cmim w=11.21u l=11.21u
XCA47  out_a vss cap_cmim w=11.21u l=11.21u
XCA48  out_a vss cap_cmim w=11.21u l=11.21u
XCA49  out_a vss cap_cmim w=11.21u l=11.21u
XCA50  out_a vss cap_cmim w=11.21u l=11.21u
XCA51  out_a vss cap_cmim w=11.21u l=11.21u
XCA52  out_a vss cap_cmim w=11.21u l=11.21u
XCA53  out_a vss cap_cmim w=11.21u l=11.21u
XCA54  out_a vss cap_cmim w=11.21u l=11.21u
XCA55  out_a vss cap_cmim w=11.21u l=11.21u
XCA56  out_a vss cap_cmim w=11.21u l=11.21u
XCI1   out_a ci  cap_cmim w=11.21u l=11.21u   $ 6 units, 1.14 pF drawn
XCI2   out_a ci  cap_cmim w=11.21u l=11.21u
XCI3   out_a ci  cap_cmim w=11.21u l=11.21u
XCI4   out_a ci  cap_cmim w=11.21u l=11.21u
XCI5   out_a ci  cap_cmim w=11.21u l=11.21u
XCI6   out_a ci  cap_cmim w=11.21u l=11.21u
XCB1   out_b vss cap_cmim w=11.21u l=11.21u   $ 56 units, 10.66 pF drawn
XCB2   out_b vss cap_cmim w=11.21u l=11.21u
XCB3   out_b vss cap_cmim w=11.21u l=11.21u
XCB4   out_b vss cap_cmim w=11.21u l=11.21u
XCB5   out_b vss cap_cmim w=11.21u l=11.21u
XCB6   out_b vss cap_cmim w=11.21u l=11.21u
XCB7   out_b vss cap_cmim w=11.21u l=11.21u
XCB8   out_b vss cap_cmim w=11.21u l=11.21u
XCB9   out_b vss cap_cmim w=11.21u l=11.21u
XCB10  out_b vss cap_cmim w=11.21u l=11.21u
XCB11  out_b vss cap_cmim w=11.21u l=11.21u
XCB12  out_b vss cap_cmim w=11.21u l=11.21u
XCB13  out_b vss cap_cmim w=11.21u l=11.21u
XCB14  out_b vss cap_cmim w=11.21u l=11.21u
XCB15  out_b vss cap_cmim w=11.21u l=11.21u
XCB16  out_b vss cap_cmim w=11.21u l=11.21u
XCB17  out_b vss cap_cmim w=11.21u l=11.21u
XCB18  out_b vss cap_cmim w=11.21u l=11.21u
XCB19  out_b vss cap_cmim w=11.21u l=11.21u
XCB20  out_b vss cap_cmim w=11.21u l=11.21u
XCB21  out_b vss cap_cmim w=11.21u l=11.21u
XCB22  out_b vss cap_cmim w=11.21u l=11.21u
XCB23  out_b vss cap_cmim w=11.21u l=11.21u
XCB24  out_b vss cap_cmim w=11.21u l=11.21u
XCB25  out_b vss cap_cmim w=11.21u l=11.21u
XCB26  out_b vss cap_cmim w=11.21u l=11.21u
XCB27  out_b vss cap_cmim w=11.21u l=11.21u
XCB28  out_b vss cap_cmim w=11.21u l=11.21u
XCB29  out_b vss cap_cmim w=11.21u l=11.21u
XCB30  out_b vss cap_cmim w=11.21u l=11.21u
XCB31  out_b vss cap_cmim w=11.21u l=11.21u
XCB32  out_b vss cap_cmim w=11.21u l=11.21u
XCB33  out_b vss cap_cmim w=11.21u l=11.21u
XCB34  out_b vss cap_cmim w=11.21u l=11.21u
XCB35  out_b vss cap_cmim w=11.21u l=11.21u
XCB36  out_b vss cap_cmim w=11.21u l=11.21u
XCB37  out_b vss cap_cmim w=11.21u l=11.21u
XCB38  out_b vss cap_cmim w=11.21u l=11.21u
XCB39  out_b vss cap_cmim w=11.21u l=11.21u
XCB40  out_b vss cap_cmim w=11.21u l=11.21u
XCB41  out_b vss cap_cmim w=11.21u l=11.21u
XCB42  out_b vss cap_cmim w=11.21u l=11.21u
XCB43  out_b vss cap_cmim w=11.21u l=11.21u
XCB44  out_b vss cap_cmim w=11.21u l=11.21u
XCB45  out_b vss cap_cmim w=11.21u l=11.21u
XCB46  out_b vss cap_cmim w=11.21u l=11.21u
XCB47  out_b vss cap_cmim w=11.21u l=11.21u
XCB48  out_b vss cap_cmim w=11.21u l=11.21u
XCB49  out_b vss cap_cmim w=11.21u l=11.21u
XCB50  out_b vss cap_cmim w=11.21u l=11.21u
XCB51  out_b vss cap_cmim w=11.21u l=11.21u
XCB52  out_b vss cap_cmim w=11.21u l=11.21u
XCB53  out_b vss cap_cmim w=11.21u l=11.21u
XCB54  out_b vss cap_cmim w=11.21u l=11.21u
XCB55  out_b vss cap_cmim w=11.21u l=11.21u
XCB56  out_b vss cap_cmim w=11.21u l=11.21u
XCIB1  out_b vss cap_cmim w=11.21u l=11.21u   $ 6 units, 1.14 pF drawn
XCIB2  out_b vss cap_cmim w=11.21u l=11.21u
XCIB3  out_b vss cap_cmim w=11.21u l=11.21u
XCIB4  out_b vss cap_cmim w=11.21u l=11.21u
XCIB5  out_b vss cap_cmim w=11.21u l=11.21u
XCIB6  out_b vss cap_cmim w=11.21u l=11.21u

.ends replica

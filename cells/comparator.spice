* ----------------------------------------------------------------------------
* comparator.spice : StrongARM comparator with set-reset latch
* ----------------------------------------------------------------------------

* Logic NMOS at 0.15 square. At ff, 105 C an lv NMOS at zero VGS leaks
* about 30 nA per square.
.subckt comparator_inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=0.3u l=2u
XP y a vdd vdd sg13_lv_pmos w=0.5u l=1u
.ends comparator_inv

.subckt comparator_nor a b y vdd vss
XNA y  a vss vss sg13_lv_nmos w=0.3u l=2u
XNB y  b vss vss sg13_lv_nmos w=0.3u l=2u
XPA p1 a vdd vdd sg13_lv_pmos w=1u l=1u
XPB y  b p1  vdd sg13_lv_pmos w=1u l=1u
.ends comparator_nor

.subckt comparator inp inn clk outp outn vdd vss

* tail
XM0 tail clk mid vss sg13_lv_nmos w=0.3u l=4u        $ about 1 uA, pair in weak inversion
XM12 mid clk vss vss sg13_lv_nmos w=0.3u l=4u       $ stacked against leakage

* input pair
XM1 dn inp tail vss sg13_lv_nmos w=48u l=2u ng=12    $ 96 um2, 0.56 mV sigma, 4 um fingers
XM2 dp inn tail vss sg13_lv_nmos w=48u l=2u ng=12

* cross-coupled pair
XM3 sn sp dn  vss sg13_lv_nmos w=8u l=4u             $ 32 um2, divided by the pre-gain
XM4 sp sn dp  vss sg13_lv_nmos w=8u l=4u
XM5 sn sp vdd vdd sg13_lv_pmos w=2u l=2u             $ below the resolution in offset
XM6 sp sn vdd vdd sg13_lv_pmos w=2u l=2u

* precharge
XM7  sn clk vdd vdd sg13_lv_pmos w=1u l=0.5u          $ 500 ns to precharge
XM8  sp clk vdd vdd sg13_lv_pmos w=1u l=0.5u
XM9  dn clk vdd vdd sg13_lv_pmos w=1u l=0.5u
XM10 dp clk vdd vdd sg13_lv_pmos w=1u l=0.5u

* Tail held at vdd while clk is low, so the input pair carries no current
* and its channel charge is gone before each evaluation.
XM11 tail clk vdd vdd sg13_lv_pmos w=1u l=0.5u

* Neutralisation of the pair's drain coupling, 55 fF each. More lowers the
* kickback at tt and raises it at fast; this size, set on the extraction,
* gives about the same kick at both.
XCN1 inn dn cap_cmim w=6u l=6u
XCN2 inp dp cap_cmim w=6u l=6u

* Equal inverter loads on sn and sp. A latch gate hung directly on them
* loads the two sides by its held state and adds hysteresis.
XB1 sn set   vdd vss comparator_inv
XB2 sp reset vdd vss comparator_inv

* set-reset latch, holds through precharge
XL1 reset outn outp vdd vss comparator_nor
XL2 set   outp outn vdd vss comparator_nor

.ends comparator

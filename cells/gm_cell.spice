* ----------------------------------------------------------------------------
* gm_cell.spice : NMOS pair transconductor with PMOS mirror load
* ----------------------------------------------------------------------------
.subckt gm_cell inp inn out vbn en vdd vss

* input pair
XM1 d1  inp cs  vss sg13_lv_nmos w=2u  l=6u        $ dense, so more tail current for fm
XM2 out inn cs  vss sg13_lv_nmos w=2u  l=6u        $ 12 um2, offset sigma 1.6 mV

* mirror load
* Eight 7.5 um fingers, as drawn in A B B A groups, keep the kit's valid
* range and shrink the drain junction on d1, so the pole sits near 13 MHz
* against 9 MHz for one finger.
XM3 d1  d1  vdd vdd sg13_lv_pmos w=60u l=1u ng=8   $ 60 um2 mismatch floor, short
XM4 out d1  vdd vdd sg13_lv_pmos w=60u l=1u ng=8   $ and weak for fm above 8 MHz

* tail behind its switch
* The tail is a stack of two 4 um halves on one gate, inside the kit's valid
* length. W/L of 1.25 keeps VDSAT low enough for 4 U_T of margin on the
* upper half at ff, 105 C, where a 3/12 um tail had none.
* make size gives the same 80 um2 as 8/10 um, which holds that margin only
* at the current the calibration sets at fast. 10/8 um keeps it at the
* gm_cell bench's 2.9 uA there too and is kept.
XM6  cs  en  t   vss sg13_lv_nmos w=1u  l=0.5u        $ copied 1:1 by the line diode
XM5A t   vbn t5  vss sg13_lv_nmos w=10u l=4u          $ 80 um2 for the tail match
XM5B t5  vbn vss vss sg13_lv_nmos w=10u l=4u          $ copied 1:1 by the line diode

.ends gm_cell

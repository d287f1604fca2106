* ----------------------------------------------------------------------------
* biquad.spice : two-integrator Gm-C low-pass core
* ----------------------------------------------------------------------------
.subckt biquad in x vbn vdd vss

* transconductors, switches held on
Xgm1 in x m vbn vdd vdd vss gm_cell
Xgm2 m  x x vbn vdd vdd vss gm_cell

* integrating capacitors, drawn as node total less its device load
* The mirror pole-zero pair lifts Q to 0.737 with C2/C1 = 0.5, so node x is
* trimmed to 2.76 pF, which brings Q back to 0.71 at tt (ac bench).
XC1 m vss cap_cmim w=62.7u l=62.7u      $ 5.90 pF, node m total 6.0 pF
XC2 x vss cap_cmim w=41.6u l=41.6u      $ 2.60 pF, node x total 2.76 pF

* wire loads
XCW1 m vss cparasitic c=20f
XCW2 x vss cparasitic c=30f

.ends biquad

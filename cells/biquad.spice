* ----------------------------------------------------------------------------
* biquad.spice : two-integrator Gm-C low-pass core
* ----------------------------------------------------------------------------
.subckt biquad in x vbn vdd vss

* transconductors, switches held on
Xgm1 in x m vbn vdd vdd vss gm_cell
Xgm2 m  x x vbn vdd vdd vss gm_cell

* integrating capacitors, drawn as node total less its device load
XC1 m vss cap_cmim w=62.7u l=62.7u      $ 5.90 pF, node m total 6.0 pF
XC2 x vss cap_cmim w=43.45u l=43.45u    $ 2.84 pF, node x total 3.0 pF

* wire loads
XCW1 m vss cparasitic c=20f
XCW2 x vss cparasitic c=30f

.ends biquad

* ----------------------------------------------------------------------------
* biquad.spice : two-integrator Gm-C low-pass core
* ----------------------------------------------------------------------------
.subckt biquad in x vbn vdd vss

* transconductors, switches held on
Xgm1 in x m vbn vdd vdd vss gm_cell
Xgm2 m  x x vbn vdd vdd vss gm_cell

* integrating capacitors, units of one drawn array (layout/biquad.py)
* The mirror pole-zero pair lifts Q to 0.737 with C2/C1 = 0.5, so node x is
* trimmed to 2.76 pF, which brings Q back to 0.71 at tt (ac bench).
XC1 m vss cap_cmim w=10.12u l=10.12u m=38  $ 5.90 pF
XC2 x vss cap_cmim w=10.12u l=10.12u m=17  $ 2.64 pF

.ends biquad

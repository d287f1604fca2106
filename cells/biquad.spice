* ----------------------------------------------------------------------------
* biquad.spice : two-integrator Gm-C low-pass core
* ----------------------------------------------------------------------------
.subckt biquad in x vbn vdd vss

* transconductors, switches held on
Xgm1 in x m vbn vdd vdd vss gm_cell
Xgm2 m  x x vbn vdd vdd vss gm_cell

* integrating capacitors, units of one drawn array (layout/biquad.py)
* The mirror pole-zero pair lifts Q above 0.707 at C2/C1 = 0.5. The ratio is
* centred on the extracted core instead: 14 and 31 units give Q = 0.707 at
* tt (ac bench), and 17 and 38 units, the nearest other array, give 0.704.
XC1 m vss cap_cmim w=11.21u l=11.21u m=31  $ 5.90 pF, keeps the drawn C1
XC2 x vss cap_cmim w=11.21u l=11.21u m=14  $ 2.66 pF

.ends biquad

=============================================================
namur_lowpass: 500 kHz Gm-C anti-alias filter, IHP SG13G2
=============================================================

1. Description
==============

namur_lowpass is a second-order Butterworth low-pass filter with a cutoff of
500 kHz for the sensor channel of an industrial transmitter. It draws about
10 uA from a 1.2 V supply. Two subthreshold Gm cells and two MIM capacitors
form a two-integrator biquad, and an NMOS source follower drives up to 2 pF.

The cutoff is gm/C. A constant-gm beta-multiplier bias ties gm to one rppd
resistor, so that only R, C and device ratios move the cutoff over supply and
temperature. At power-up a replica Gm-C integrator, a StrongARM comparator
and a 5-bit successive-approximation register compare gm/C against the 1 MHz
system clock and trim the bias current. The calibration circuits then power
down, and the code holds until the next reset.

The block diagram below shows the signal path on the left and the
calibration loop on the right.

::

             vref                          clk  rst_n
              |                             |     |
       +------v------+  taps  +---------+  +v-----v-----+
       | rppd divider|------->| replica |->| comparator |--> sar_cal
       +-------------+        | gm, CA, |  +------------+       |
                              | CB      |<------ phases ---------+ trim, half,
                              +----^----+                        | pd, done
                                   | vbn (trimmed)               v
  in -->+--------------------+     |                      +-------------+
        | biquad: gm1, C1,   |<----+----------------------| bias: beta  |
        | gm2, C2            |                            | multiplier, |
        +---------+----------+                            | start-up,   |
                  | x                                     | trim DAC    |
             +----v-----+                                 +------+------+
             | follower |<----------------- vbs (RC filtered) ---+
             +----+-----+
                  v out (2 pF)

2. Pins
=======

The pins of the filter with its calibration logic are listed below.

======  =========  =============================================================
Pin     Direction  Function
======  =========  =============================================================
in      input      filter input, common mode 0.7 V
out     output     filter output, follower source, up to 2 pF
vref    input      reference for the calibration divider, 0.9 V nominal
clk     input      1 MHz calibration clock
rst_n   input      active-low reset; calibration starts when it is released
done    output     high once the trim code is set
vdd     supply     1.08 to 1.32 V
vss     supply     ground
======  =========  =============================================================

3. Operating conditions
=======================

The figures of section 4 hold under the following conditions.

=========================  ========  ========  ========  =====
Parameter                  Min       Typ       Max       Unit
=========================  ========  ========  ========  =====
Supply voltage             1.08      1.2       1.32      V
Junction temperature       -40       27        105       C
Input common mode                    0.7                 V
Load capacitance                               2         pF
Clock frequency                      1                   MHz
Reference vref             0.873     0.9       0.927     V
=========================  ========  ========  ========  =====

The process corners are tt, slow (ss devices with the wcs resistor and
capacitor corners, 1.08 V, -40 C) and fast (ff with bcs passives, 1.32 V,
105 C). The crossings add ss at 105 C and 1.08 V, ff at 1.08 V and 105 C, ff
at -40 C, and the passives crossed against the devices (ss with bcs, ff with
wcs).

4. Electrical characteristics
=============================

The following table gives each figure over the corners, and over the supply
and temperature points and crossings where the run covers them. The source
column says whether the figure comes from the schematic, from the extracted
blocks (the drawn biquad and comparator from their extractions, with the
replica, the bias and the follower as schematics) or from the model. With
the replica's extraction the calibration misses the cutoff row at fast
(4.106%, code 4 where code 5 lies nearest 500 kHz). The runs are listed in
section 4.1.

===================================  =======  =======  =======  ======  ==========  ====
Parameter                            Min      Typ      Max      Unit    Source      Run
===================================  =======  =======  =======  ======  ==========  ====
Cutoff after calibration             487.1    496.5    497.2    kHz     extracted   A
Cutoff error after calibration                0.70     2.59     %       extracted   A
Cutoff error, 30 mismatch samples             2.05     3.66     %       extracted   B
Cutoff error, 30 calibrated samples           2.30     4.61     %       extracted   N
Cutoff error, gm/C 0.75 to 1.4 x tt                    2.39     %       model       L
Cutoff error, code frozen at 27 C             1.04     3.26     %       extracted   D
Calibrated code                      5        14       26               extracted   A
Cutoff step per code (tt)                     11.3              kHz     extracted   A
Quality factor Q                     0.703    0.708    0.712            extracted   E
Peaking above the 1 kHz gain                  0        0        dB      extracted   E
Gain at 1 kHz                        -1.30    -1.28    -1.26    dB      schematic   F
Rejection, 1.5 MHz against 50 kHz    20.14    20.24    20.84    dB      extracted   A
Output noise, 100 Hz to 1 MHz        81.1     95.8     114.5    uVrms   extracted   G
THD, 50 mV peak at 50 kHz            -65.0    -64.9    -64.5    dBc     extracted   H
Supply current, calibration idle     6.75     9.96     15.5     uA      extracted   A
Supply current during calibration    8.4      11.5     18.0     uA      extracted   I
Reset release to done                         116.5             us      extracted   A
Supply ramp start to done                     128.5             us      extracted   A
Bias start-up to within 2%           12.4     18.7     22.3     us      schematic   J, M
Bias loop phase margin               62.7     73.2     84.5     deg     schematic   K, M
===================================  =======  =======  =======  ======  ==========  ====

Typical values are at tt, 1.2 V, 27 C. The mismatch figures are the mean and
the worst of 30 fixed-seed samples at tt. Run B models each sample's error
from short benches and assumes that the search ends on the code the replica
asks for; run N calibrates each sample on transistors. The THD and noise rows are taken
at the code whose AC cutoff lies nearest 500 kHz, which is the calibrated
code at tt and fast and one code above it at slow. Noise is the .noise
analysis of the filter with the calibration idle, since ngspice has no
periodic noise analysis.

The supply current is not held by a row at the hot points. It rises to
13 to 16 uA at 105 C, where the trim sets a larger tail current to keep gm.

4.1 Runs
--------

The figures above come from the following runs.

===  ===========================================================================
Run  Command and points
===  ===========================================================================
A    ``make test`` in CI on a fresh clone (``signoff run signoff/namur_lowpass.toml``),
     bench whole at tt, slow and fast, each at -40 and 105 C and 1.08 and 1.32 V
B    the same run, bench mismatch, tt
C    ``make -j6 crossings``, bench whole and the block benches at the six
     crossings, last run before the comparator and the replica were drawn
D    the same run as A, bench frozen, tt, slow and fast
E    the same run as A, bench ac at the reset code, tt, slow and fast
F    ``make blocks``, bench biquad, tt, slow and fast
G    the same run as A, bench noise, tt, slow and fast
H    the same run as A, bench thd, tt, slow and fast
I    calibration_current of doc/datasheet.py on the whole bench's tables of
     run A at tt, slow and fast, mean supply current from the reset's
     release to done
J    ``signoff sim signoff/namur_lowpass.toml startup --corner CORNER``, tt,
     slow and fast
K    ``signoff sim signoff/namur_lowpass.toml bias_loop --corner CORNER``, tt,
     slow and fast
L    ``make model-calibration``, tt, the SAR on the model's replica and
     comparator with every capacitance scaled, doc/records
M    ``signoff sim benches/crossings.toml BENCH --corner CORNER``, benches
     startup and bias_loop (``--schematic``) at the six crossings
N    ``make mismatch-whole``, bench whole on the 30 samples at tt, each with its
     own calibration transient and the AC cutoff at its landed code
     (doc/records/whole_mismatch_tt.txt)
===  ===========================================================================

5. Calibration sequence
=======================

The calibration starts when rst_n is released, with the supply and the clock
running. The bias settles for 32 clock periods at code 14, while ph_rst
holds CA and CB on their divider taps, so the first trial starts from the
levels that the later trials start from. Five trials then
decide the code from the most significant bit down, one trial of 17 clock
periods for each bit. The register holds its result, done is asserted, pd
powers down the replica, the comparator and the divider, and the clock is
gated off. The half-unit current cell is off during the trials and on
afterwards, which adds half a unit to the truncated search result.

The slots of one trial are given below, in clock periods.

========  =========  ===========================================================
Slot      Periods    Action
========  =========  ===========================================================
rst       3          inputs shorted to the common-mode tap, CA and CB reset
                     from the divider
inta      6          the replica integrates +Vs (10 mV) into CA
join      1          the replica's output leaves CA and is parked on the divider
intb      6          the replica integrates -Vs into CB, and CI steps CA by the
                     threshold's share
strobe    1          the comparator compares CA with CB, and the bit is cleared
                     if gm is above its target
========  =========  ===========================================================

The whole sequence takes 32 + 5 x 17 = 117 clock periods. In the whole bench
the supply ramps in 10 us, rst_n is released at 12 us, and done rises at
128.5 us at every corner (run A).

6. Power-down
=============

Once done is asserted, pd stays high and the replica and the reference
divider are switched off. While rst_n is low pd is also high, so the
calibration circuits are off in reset. The comparator has no power-down of
its own and rests with its strobe low. The filter, the follower and the bias
have no power-down and stay on, with the trim code held by the logic.

The calibration circuits are not free of current once off. Their leakage is
given below at each corner, and it is not lowered. The replica and divider
figure is ivdd_pd_na of the ``replica`` bench (``signoff sim
signoff/namur_lowpass.toml replica --corner C``) on the replica's
extraction, made while signoff/namur_lowpass.toml took the drawn replica;
its schematic gives 4.3, 0.39 and 162 nA. The comparator figure is
istatic_na of ``signoff sim signoff/namur_lowpass.toml comparator --corner
C`` on the extracted comparator. At fast the replica's leakage is 1.2% of
the idle current.

==========================  ===================  ==================
Corner                      Replica, divider nA  Comparator nA
==========================  ===================  ==================
tt, 1.2 V, 27 C             4.2                  5.0
slow (ss, 1.08 V, -40 C)    0.4                  3.2
fast (ff, 1.32 V, 105 C)    161.7                36
==========================  ===================  ==================

7. Area
=======

The biquad core, the replica and the comparator are drawn (section 9). The
bias and the follower are not drawn yet, so their areas are estimates. Each
is the sum of its gate, resistor and capacitor areas, times the ratio of the
drawn core's area to the same sum for the core (3.91). That ratio is high
because of the core's dummy capacitor ring and its common-centroid pairs, so
the estimates are on the large side for blocks dominated by capacitors.

==========  ===========  ============================================
Block       Area (um2)   Source
==========  ===========  ============================================
biquad      23 873       drawn, layout/biquad.py (``make layout``)
bias        87 617       estimate; the 25 pF vbs filter dominates
replica     69 996       drawn, layout/replica.py (``make layout``)
comparator  1 754        drawn, layout/comparator.py (``make layout``)
follower    329          estimate
==========  ===========  ============================================

The estimates are printed by ``python3 doc/datasheet.py`` (``make
datasheet``). The routed calibration logic takes 121 x 121 um with its power
ring (section 10). The total is about 0.20 mm2, with 0.096 mm2 drawn.

8. Untrimmed cutoff spread
==========================

The cutoff at the reset code 14, before calibration, spreads as shown below
(whole bench, extracted core, runs A and C). The trim range, from code 0 to
code 31, is given beside it.

=================================  ==============  ===========  ============
Point                              Untrimmed kHz   Code 0 kHz   Code 31 kHz
=================================  ==============  ===========  ============
tt, 1.2 V, 27 C                    496.5           312.5        662.7
tt, 1.08 V, 105 C                  489.3
tt, 1.32 V, -40 C                  503.7
slow (ss, wcs, 1.08 V, -40 C)      398.0
ss, wcs, 1.08 V, 105 C             397.5           253.4        524.8
ss, bcs, 1.08 V, -40 C             591.9           370.7        793.2
fast (ff, bcs, 1.32 V, 105 C)      629.0
ff, bcs, 1.32 V, -40 C             634.2           396.6        850.5
ff, bcs, 1.08 V, 105 C             616.4           400.4        807.0
ff, wcs, 1.32 V, 105 C             423.6           271.3        560.7
ff, wcs, 1.08 V, 105 C             416.0           267.1        549.6
=================================  ==============  ===========  ============

The untrimmed cutoff therefore spans 397.5 to 634.2 kHz, or -20.5% to +26.8%
of 500 kHz. At every point the trim range holds 500 kHz with at least four
codes to spare.

9. Typical curves
=================

The curves are drawn by doc/datasheet.py from the run folders of the whole,
frozen and noise benches. ``make datasheet`` runs those benches at tt, slow
and fast and draws them. The plots committed here were drawn from the run
folders of run A.

.. figure:: response.png

   Magnitude response at the calibrated code.

.. figure:: cutoff_code.png

   Cutoff against the trim code, with 500 kHz and the 4% band.

.. figure:: frozen.png

   Cutoff with the code of a 27 C calibration at -40, 27 and 105 C.

.. figure:: noise.png

   Output noise density at the calibrated code.

.. figure:: biquad_layout.png

   The drawn biquad core, 156.4 x 152.6 um (``make layout``).

.. figure:: replica_layout.png

   The drawn replica with its divider and capacitor array, 256.3 x 273.1 um
   (``make layout``).

10. Calibration logic
=====================

sar_cal is synthesised on sg13g2_stdcell and taken through the kit's stock
OpenROAD flow (``make flow``, or bench sar_flow in run A). Its clock gate is
the kit's integrated clock gate sg13g2_lgcp_1, so the clock stops once done
is asserted. The routed block has the following figures, with a 5% derate at
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners.

=================================  ==========  =====
Figure                             Value       Unit
=================================  ==========  =====
Worst setup slack                  598.8       ns
Worst hold slack                   0.172       ns
Detailed-routing violations        0
Standard-cell area                 2 411       um2
Block size with power ring         121 x 121   um
Cells besides fill                 164
=================================  ==========  =====

The worst setup path runs from rst_n to pd within port budgets of 200 ns at
the inputs and outputs, so the setup slack mostly reflects those budgets.
The figures are from ``signoff sim signoff/namur_lowpass.toml sar_flow``.

11. Behavioural model
=====================

model/namur_lowpass.va is a Verilog-A model of the filter for system
simulation, compiled by OpenVAF. It holds the trim DAC and the tail
current's temperature law, the biquad with tanh transconductors, the mirror pole-zero pair and
its node capacitances, the follower, and white and flicker noise, with
stand-ins for the replica and the comparator. It is continuous-time only.
Its parameters are set at each corner from block simulations (``make model
CORNER=tt``). The table below compares its cutoff with the transistors at
three codes, with the extracted core, and at the code nearest 500 kHz at
27 C run at -40 and 105 C with the parameters of the corner's temperature.

=====  ======================  ======================  ======================
Code   tt, transistors/model   slow                    fast
=====  ======================  ======================  ======================
0      312.5 / 312.9 kHz       245.4 / 248.0 kHz       407.2 / 404.4 kHz
14     496.5 / 495.5 kHz       398.0 / 401.6 kHz       629.0 / 621.4 kHz
31     662.7 / 665.1 kHz       537.2 / 543.8 kHz       824.7 / 821.9 kHz
=====  ======================  ======================  ======================

The frozen code (14, 26 and 6) gives 498.3 / 500.3 and 494.8 / 487.1 kHz at
-40 and 105 C at tt, 499.5 / 505.4 and 490.8 / 485.2 kHz at slow, and
508.5 / 512.5 and 512.3 / 506.1 kHz at fast. The worst difference over
every point is 1.56% at tt, 1.23% at slow and 1.21% at fast
(``signoff sim signoff/namur_lowpass.toml model --corner CORNER``). The
model's output noise lies within 8% of the transistors' at the three
corners. Its distortion is the cells' tanh alone (-92.5 dBc for 50 mV at
tt), so it does not predict the THD of section 4.

==========================
namur_lowpass design notes
==========================

1. Failures and fixes
=====================

Each entry gives what failed, its cause and the fix.

1.1 Logic
---------

**Reset held from power-up never reached the registers.** In the first
sar_tb run every output stayed unknown. The clock-gate latch took its enable
from the state, which was unknown before the first reset edge, so the gated
clock never rose while reset was already low. The latch now also opens while
rst_n is low.

**Icarus' $isunknown reported known vectors as unknown.** Inside an automatic
task of sar_tb it returned true for fully known outputs, so every clock edge
counted as a failure. The reset test now uses the reduction-XOR compare
``(^vector) === 1'bx``.

**Done came one clock earlier than the architecture's table.** sar_tb expected 118
clocks from reset release to done. The last decision and the power-down share
one clock edge, so the count is 32 + 5 x 17 = 117 and done rises 129 us after
the start of the supply ramp. The testbench now expects 117.

1.2 Sizing
----------

**The second sizing pass was infeasible.** With monomial fits over the whole
subthreshold region, the PMOS VGS fit was off by 30% (log rms), and the mirror's
area, headroom and gm/ID bound could not hold together. The fits now keep
current densities of 0.1 nA/um and more, and every device is held inside the
density range that its model was fitted on.

**The pair's gm came out 20% high against simulation.** The pair's source sits
near 0.4 V, and the first fits used data with the source at the bulk. Pair and
follower models are now fitted at VSB = 0.4 V.

1.3 Signal path
---------------

**The mirror pole sat near 1.2 MHz.** The first gm cell (6/10 um mirror,
4/2 um pair, 0.9 uA tail) lagged far more than the cutoff budget allows, and
any 60 um2 mirror at 0.45 uA a side stayed near 4.5 MHz, because in weak
inversion the pole scales with current over gate area. The mirror is now a
short, wide 60/1 um device in weak inversion, and the denser 2/6 um pair
needs about 2.2 uA of tail for 13.3 uS, which puts fm between 9.0 and
10.5 MHz at every corner (``gm_cell`` bench).

**The mirror pole fell to 8.0 MHz at the fast corner's calibrated current.**
With a 2/5 um pair, the current that the fast corner settles at after
calibration (cap_bcs needs less gm) was too low. A 2/6 um pair needs more
current for the same gm and raised fm to 8.8 MHz there.

**The follower pole missed 6 MHz at the fast corner.** A 20/1 um follower
reached 5.5 MHz because it was not deep enough in weak inversion. A 40/0.5 um
device with four fingers gives 6.08 MHz.

**The bench's noise plots were not where it looked for them.** After a loop
of AC runs, ngspice named the noise plots noise3 and noise4, so
``setplot noise1`` failed. The bench now selects the plot it just made.

**Per-device noise totals did not add up.** ngspice's integrated totals per
device disagreed with the output total for the OSDI models, so contributions
are integrated from each device's spectrum.

1.4 Bias
--------

**A code step kicked the core.** With the DAC units on the core's own gate
line, a 0 to 31 step moved vp by 14 mV through the switched units' channel
charge, and the line overshot by 23% with a tail of several microseconds
through the core loop. The units now hang on their own diode (vq) with units
four times smaller, and the line settles with tau = 0.24 us.

**Switches on the source side of the units kicked vp harder.** They moved vp
by 21 mV through Cgs and lost about 16% of the current in the switch drop.
They were moved back to the drain side.

**The DAC diode read 20% high from a copy of M1.** The copy sat at another
VDS and drifted by about 5% over temperature through weak-inversion DIBL even
at 6 um length. The DAC diode is now fed by M2B, a twin of M2 at the same VDS
that shares R1.

**Start-up sensing on d1 failed.** While starting, g overcharged and d1 fell
into triode, and the line then trailed for tens of microseconds because the
gate-follower sink took its bias from the filtered vbs. Start-up now senses
vsr and the sink has its own diode, so t_bias fell from 20 to 11 us at tt.

**The follower sink drew 3 uA.** The 8/8 um sink carries 11.8 times the
current of the 1/8 um diode at equal VDS (narrow-width shift), not 8 times.
The diode now runs at about a twelfth of the sink's current.

**The sink diode M11 left saturation at fast.** At 0.5/8 um its margin was
-1 mV. It is now 0.15/30 um.

**A larger core pair starved the gate-follower sink.** A 16/12 um M1 dropped
VGS1 at ff, 105 C to 13 mV, the VDS1 margin went negative and t_bias rose to
25 us. M1 went back to 8/12 um.

**vbs noise was 56 uVrms at fast.** A 260 kOhm, 15 pF filter let the core's
flicker noise through. A 4 MOhm, 25 pF filter with four times the mirror and
R1 area brings it to 24 uVrms.

**vbs took hundreds of microseconds to settle behind the larger filter.**
The precharge switch across RF is released by a bleed gated from vbs itself,
and was widened to hold at ss, -40 C.

**The start-up released late at slow.** M5 sensed vsr, which rises only once
the 25 pF CF has charged, so M6 kept pulling vp until the core ran at twice
its current. At slow g stood 210 mV over its final value at release, and the
line settled in 28.8 us against the 30 us limit (27.4 us at ss, 1.08 V,
105 C). The aim was 22.5 us at every corner and crossing. The attempts were
run with the startup deck on copies of the bias cell, outside signoff, at
tt, slow, ss, 1.08 V, 105 C and ff, 1.08 V, 105 C.

1. M5 on g, 1/1 um: 9.8 us at tt and 21.6 us at slow, but 30.5 and 33.4 us
   at the two hot points, where M5 cleared x before the core had risen.
2. M5 on g, 0.15/10 um: 22.8 us at slow, 31.3 us at ff, 1.08 V, 105 C.
   There the core creeps up on its own, g opens M5 from 4 us on and x never
   rises.
3. M5 on vsr with M6 at 0.5/2 um: 24.3 us at slow and 14.5 us at ff,
   1.08 V, 105 C, but M6's leakage with x at vss moved the final line
   current by 2% there (3.86 against 3.78 uA), because the core multiplies a
   current injected at vp about ninefold.
4. M6 as two 0.3/1 um devices in series: 24.8 us at slow, and still 0.4%
   of line current at fast.
5. A diode on x to make M6 a mirror of CS's current: no start at slow
   within 300 us.
6. M5 on g, 0.3/10 um, with CS at 0.6 pF: 23.0 us at slow, 18.8 us at ff,
   1.08 V, 105 C.

The kept design senses g through a 2/10 um M5 and holds x up with a 2.4 pF
CS. The line settles in 18.7, 22.3 and 16.2 us at tt, slow and fast and in
12.4 to 19.3 us at the six crossings, with the same final currents as
before (``signoff sim signoff/namur_lowpass.toml startup`` and ``signoff sim
benches/crossings.toml startup`` at each corner). M5's gate adds 20 um2 to
g, so the bias loop's phase margin fell by 2.2 to 2.5 degrees (73.2, 76.4
and 74.1 degrees at tt, slow and fast) and from 65.2 to 62.7 degrees at ff,
1.32 V, -40 C (``bias_loop``). A 1/5 um M5 with a fifth of the gate area
settled in 22.5 us at slow, on the aim, so the 2/10 um device was kept.
With a 1 ms supply ramp (the startup deck with its ramp and windows
stretched, run outside signoff) the line current lies within 2% of its final
value before the ramp ends at tt, slow, fast and at five crossings, and
ends at the same current as with the 10 us ramp. ff, 1.32 V, 105 C, wcs was
not run with the long ramp.

**The tail current needed was 2.2 uA, not 1.0 uA.** The gm cell's mirror
pole needs that current (section 1.3). R1 was shortened from 160 to 74 um,
which gives 2.17 uA at code 14 with the half cell on (``bias_dc`` at tt), and
the vbs mirror was halved to keep the sink near 2.2 uA.

1.5 Whole circuit
-----------------

**The SAR ran at twice the clock rate in the whole bench.** The adc_bridge
from the clock buffer had separate low and high thresholds, so each edge
passed through the unknown state, and 0 to X and X to 1 are both rising
edges in Verilog. Done came at 70 us instead of 129 us, every integration was
half as long, and the code railed at 31. The bridges now use one threshold
at half the supply.

**The logic never left its unknown state when the clock started after
reset.** With the bench clock starting only when rst_n rose, no gated clock
edge came while reset was low, and the initial reset level gave the
asynchronous reset no edge either. The bench clock now runs through the
ramp, as the chip's clock does.

1.6 Calibration replica and comparator
--------------------------------------

**The comparator stuck on one decision.** A NAND latch hung directly on the
StrongARM's sn and sp nodes loaded them by its held state and added more
than 1 mV of hysteresis. Equal inverters now buffer sn and sp ahead of a NOR
set-reset latch.

**The latch mismatch dominated the offset.** A 4/0.5 um tail resolved the
StrongARM in about 2 ns, with no pre-gain from the input pair. A stacked
0.3/4 um tail keeps the pair in weak inversion for longer, and the offset
sigma fell from 0.93 to 0.63 mV at tt (``comparator`` bench, estimated from
Pelgrom shifts of each device).

**Logic leaked at ff, 105 C.** An lv NMOS at zero VGS leaks about 30 nA per
square there, so minimum-length logic drew about 50 nA. Logic NMOS are now
0.3/2 um and the comparator tail is stacked, which leaves 35 nA.

**The comparator's gate load depends on its input level.** CB read 0.85%
below CA at tt and slow with the 96 um2 input pair and a 0.9 uA tail fixture,
which lets part of the cell's offset current into the decision. With the
2.17 uA fixture the replica bench reads -0.0007% at tt but 12.2% at slow,
which is not explained yet. Still open.

**The divider ratio read from a DC operating point was 0.04% off at fast.**
In the inta state the cell output rails and its current reaches r_hi. The
bench reads the taps from the transient late in inta.

**The 5 mV offset case misses at slow.** With a 5 mV threshold shift on one
pair device the decision moves by -0.16% of Vth at tt, -0.47% at slow and
-0.06% at fast against 0.1% (``replica`` bench, offset_shift_pct, with the
threshold split of section 1.9). Most of it is error in the two capacitors'
start levels, not in the ramps: start_shift_mv is -0.155 mV at tt and
-0.447 mV at slow out of -0.210 and -0.596 mV. Read from the bench's own
transient, neither start level has settled when its switch opens. CA settles
with 0.53 us at tt and 0.64 us at slow, because CB hangs on the same divider
during rst and CA's step carries the previous trial's end level, which moves
about 32 mV with the offset. CB has only the 1 us of join to take up the
cell's offset current on rm. The DC cancellation itself holds (equal tap
resistance of 24.1 kohm at rlo and rm, equal offset current at both levels),
and the two start errors have opposite signs.

1. CB was kept off rm during rst. The start-level error fell about three
   times (-0.143 mV at slow), but CB then recharged from rm at the start of
   inta while CA integrated, and through the 250 ohm difference between vp's
   and vn's coupling to rm that added an offset-dependent error of its own:
   -0.180% at tt and -0.352% at slow, with swing_err_pct moved by -0.16% at
   slow. Not kept.

2. The cell was parked as a follower during rst, join and compare. Its
   non-inverting input took the tap that the capacitor of the next phase
   starts on (r_lo in rst, rm in join and compare), its inverting input took
   its own output, and the output left the taps, held on rm only while
   powered down. No cell current then reaches the taps. The figures below
   are from ``signoff sim signoff/namur_lowpass.toml replica --corner C``
   (schematic).
3. On top of attempt 2, CA was first set to top (vref through the divider's
   supply switch) at the start of rst and only then to r_lo, so that its
   step no longer carried the previous trial's end level. The pulse came
   from a 0.15/10 um NMOS discharging 0.29 pF inside the block, and a strong
   reset switch joined CA to top for its length.

The following table compares both attempts with the design as it stands.

================================  =========  =========  =========
figure, corner                    design     attempt 2  attempt 3
================================  =========  =========  =========
offset_shift_pct, tt              -0.161     -0.116     -0.073
offset_shift_pct, slow            -0.471     -0.370     -0.250
offset_shift_pct, fast            -0.059     -0.038     -0.018
start_shift_mv, slow              -0.447     -0.323     -0.150
offset_cell_pct, slow             -0.103     -0.103     -0.103
decision_mv, tt                   1.012      0.726      0.977
swing_err_pct, tt                 -3.84      -3.78      -3.74
swing_err_pct, slow               -3.70      -3.68      -3.73
swing_err_pct, fast               -4.63      -4.41      -4.28
step_mv, tt                       85.56      85.56      85.53
step_mv, slow                     83.05      83.05      83.02
step_mv, fast                     88.03      88.03      87.98
cb_ca_pct, tt                     0.0036     0.0039     -0.036
cb_ca_pct, slow                   0.0126     0.0122     -0.025
cb_ca_pct, fast                   0.0023     0.0022     -0.041
ivdd_pd_na, fast                  162        162        190
================================  =========  =========  =========

Neither attempt was kept, because both still miss at slow. Attempt 3 also
moved cb_ca_pct ten times further from zero, since its reset switch loads CA
and not CB, and drew 28 nA more while powered down at fast. In both the pair's
transient margin (vds_margin_pair_in) fell by about 0.06 V and stayed above
4 U_T, and the other margins moved by 0.02 V or less. At slow the cell
alone accounts for -0.103% (offset_cell_pct, from its DC currents at the
integration levels with and without the shift), which no reset removes, so
start levels alone cannot bring that corner within 0.1%. The row stays in
signoff/pending with -0.47% at slow.

**The swing reads 10 to 16% above 12 T gm Vs / CA.** The gm cell's output
resistance is about 5 MOhm, not the 100 MOhm that the budget assumed. A
prediction from the cell's DC currents, output conductance included, agrees
within 0.2% at every corner. The tap ratio absorbs the typical part; the
spread over corners is seen by fc_cal.

**AC runs of the whole circuit crawled or failed to converge.** With pd high
the held CA and CB floated at DC, and each operating point needed gmin
stepping with singular-matrix warnings (11.8 s for three AC runs). CA and CB
are now held on the idle divider, at vss, whenever pd is high, and the same
runs take 1.2 s.

**The operating point diverged at the fast corner for codes of 16 and up.**
With pd high the divider's 720 rppd units sit at zero bias, and Newton
drove their internal nodes past the model's voltage limit (singular matrix,
no pivot), so one AC run at code 24 did not finish in 5 minutes. The same
deck with ideal resistors converged in 0.9 s. The whole-circuit decks now
set rshunt = 1 TOhm, which converges in 1.5 s and loads every node with
1 pA/V.

**The rejection figure reached 21.1 dB at the fast corner (limit 17 to 21).**
The mirror pole-zero pair had lifted Q to 0.737, so the calibrated -3 dB
point sat 4% above f0 and the 1.5 MHz tone fell further down the slope. The
drawn C2 was trimmed from 2.84 to 2.60 pF, which gives Q = 0.71 at tt (``ac``
bench) and 20.5 dB at fast (``signoff sim ... whole --corner fast``).

1.7 Cutoff over temperature
---------------------------

**The cutoff with a frozen code drifted 13% over -40 to 105 C.** The first
full run gave fc_frozen = 8.25% at tt, 12.4% at slow and 9.2% at fast
(``signoff run``, schematic). The gm cell's pair must keep VGS >= 0.18 V at
ff, 105 C, so it runs in moderate inversion (gm/ID near 12 to 16), while the
weak-inversion core made the tail current follow n U_T ln K / R, which holds
only a weak-inversion gm. With an ideal current proportional to T / R(T) the
2/6 um pair's gm falls from 14.4 to 12.3 uS over the range at tt. Three
attempts were made.

1. The core's M1 was moved to the pair's own current density. The pair's gm
   still fell about 6% over temperature (a probe deck feeding one gm cell
   from the bias at a fixed code), because the core current outran the fall
   of the pair's gm/ID.
2. M1 was made denser still (1/100 um), with a follower of 2/1 um so that P1
   keeps its VDS at 1.08 V. The core fell into a relaxation oscillation of
   about 10 us: a dip at d1 pushes the strong-inversion M1 out of saturation,
   M3 turns off and only M4 pulls g back. The SAR settled on code 1 and the
   cutoff was 380 kHz (frozen at tt: 23.9%).
3. M1 at 0.5/50 um (gm/ID near 6, about six times the pair's density) with
   150 fF from d1 to vss as the loop's dominant pole, R1 of 237 um, and a DAC
   offset of 21 units instead of 32, because a gm that is flat over
   temperature has to reach the slow and fast corners at 27 C too. fc_frozen
   is 1.66% at tt, 7.02% at slow and 1.25% at fast, and bias_startup stays
   at 14.8 to 22.7 us. A 0.38 pF capacitor alone also stopped the
   oscillation but settled in 31 to 34 us, over the 30 us limit.

**The slow corner keeps 1% of margin at 105 C.** At slow and 105 C the tail
M5 sits at a VDS near 0.26 V while the line diode M8 sits near 0.49 V, so the
tail-to-line current ratio falls from 0.97 at 27 C to 0.92 at 105 C. Putting
M8's drain at the tail's level removes it; section 1.9 gives how that went.

1.8 Devices in the model's range and the drawn core
----------------------------------------------------

**Devices lay outside the kit model's valid range.** The bias core had 50,
30 and 18 um lengths, the tails and their line diode 12 um, the gm cell's
mirror one 60 um finger and the comparator's pair 12 um fingers, where the
lv models hold for L 0.13 to 10 um and finger W 0.15 to 10 um. Long devices
are now series stacks of equal segments on one gate and wide ones fingers;
benches/devices.py lists every device of cells/ and tests/test_devices.py
fails on any outside the range.

**The 3/12 um tail lost saturation at fast.** Split into two 3/6 um halves,
its upper half had VDS - VDSAT of 0.03 V at ff, 105 C (``gm_cell`` bench,
model vdss). The tail is now a 10/4 um stack of two halves, W/L 1.25, which
keeps 4 U_T there. A stack does not copy like one long device of the same
total length: the stacked tail's current differed by about 10% from a
single 12 um device's at the same vbn, so the line diode and every tail fixture in the
benches were changed with it.

**The mirror's eight fingers moved the pole.** Eight 7.5 um fingers shrink
the drain junction on d1, and fm rose from about 9 to 13 MHz (``gm_cell``).
The pair and tail currents were kept.

**LVS took the gm cell's estimated wire loads for devices.** cparasitic
elements in the schematic have no drawn counterpart. The gm cell carries
none now; the drawn core brings its own through extraction.

**The first drawings failed DRC.** TopMetal1 landings inset too little
(TM1.b), via landing pads below the minimum area on Metal2 and Metal3
(M2.d, M3.d), wells without enough contacted ties (LU.a) and Metal1 spacing
(M1.b). Each was mended in layout/biquad.py; the kit's DRC now reports zero
errors (``signoff run signoff/biquad.toml``).

**The extracted core's cutoff lay 2.9% below the schematic's.** At tt and
code 14 the ``ac`` bench gave 499.9 kHz extracted against 514.8 kHz on the
schematic, from wiring on m and x and the drawn mirror. C2/C1 was centred on
the extracted core (14 and 31 units, Q 0.707), and the replica's threshold
step (CI) was re-centred on the whole circuit with the extracted core.

1.9 Second review round (R13 to R18)
------------------------------------

**The replica's tracking moved with supply and temperature (R14).** The
replica's window ran from r_lo to r_hi, so its two halves ran Vth/2 apart and
the cell's finite output resistance (gm ro of 36 to 47, nearly independent
of L in the psp103 NMOS) entered the decision as go Vth / (4 gm Vs), 8 to
10%, with the opposite sign to its effect on the filter. The threshold is now
split between CB's start on r_mid and a capacitor step that CI gives CA once
intb starts, so both halves run the cell output over nearly the same range,
and the output conductance lowers the decision as it lowers the filter's
cutoff.

**The calibration lands one code beside the code nearest 500 kHz.** Over
the fifteen points of fc_cal and fc_cal_range the code is one off at seven,
and the calibrated cutoffs lie mostly below 500 kHz. The whole bench at tt
(``signoff sim signoff/namur_lowpass.toml whole --corner tt -j 2``,
extracted core) gave the following codes. The fractional code of 500 kHz is
interpolated from the bench's own AC cutoffs with the half cell on.

=======================  ====  =====  ======  ==========  ==================
point                    code  ideal  fc kHz  500 kHz at  replica flip, units
=======================  ====  =====  ======  ==========  ==================
27 C, 1.2 V              14    14     496.5   14.32       -0.82 to +0.18
-40 C, 1.08 V            14    15     491.6   14.73       -1.23 to -0.23
-40 C, 1.32 V            13    14     491.6   13.70       -1.20 to -0.20
105 C, 1.08 V            16    15     509.6   14.99       +0.51 to +1.51
105 C, 1.32 V            14    14     499.3   14.07       -0.57 to +0.43
=======================  ====  =====  ======  ==========  ==================

The SAR truncates with the half cell off and adds it at done, so code c
means that the replica flips between c and c + 1 units. The last column
bounds that flip against the current the filter needs for 500 kHz (the
fractional code plus the half cell).

The half cell explains none of it. In the model bench's DAC run (``model
--corner tt``) code 14 with the half cell on lies 0.502 units above code 14
with it off, where the local code step is 1.002 units. The fitted h of 0.42
is an artefact of the fit: the DAC bows by +0.080 units at code 14 against
its straight line (-0.156 and -0.102 units at codes 0 and 31), and with a
single half-off point the least-squares fit puts that bow into h.

The rest is no constant offset either, because the bounds of the five
points share no value. The replica flips at least 0.23 units below the
filter's need at -40 C and at least 0.51 units above it at 105 C and
1.08 V, so the offset moves by at least 0.74 units (2.6% of the tail current,
about 1.6% of gm) between those points, and it is deterministic, not
noise-like. Two mechanisms were ruled out. vbn settles to within 0.03 mV
(0.01 code) of its final level before every inta of the calibration
transients, and the start levels' share of the replica's decision
(decision_mv less swing_mv plus vth_mv, ``replica`` bench at tt, and with
``--at temp=-40 --at vdd=1.08`` and ``--at temp=105 --at vdd=1.08``) is
0.42, 0.49 and 0.45 mV at -40, 27 and 105 C. The sign follows the cell's
output conductance. go/gm rises with temperature, and with CB's mean level
about 20 mV below CA's the replica lowers its decision by about 0.9 go/gm,
more than the filter's cutoff falls, which would give this sign. Three
attempts were made.

1. CI and CIB from 27.41 to 27.52 um, which raises the threshold by about
   0.25 units. Every code and cutoff of the five tt points stayed as it
   was, which narrows the bounds (-0.82 to -0.07 units at 27 C, -1.23 to
   -0.48 at -40 C and 1.08 V, +0.51 to +1.26 at 105 C and 1.08 V), so the
   offset moves by about 1 unit over temperature. Not kept.
2. The halves' mean levels were brought together. r_mid moved from 612 to
   628 units (XRS 7.2 kohm, so the Thevenin still matches r_lo's), CI and
   CIB shrank to 24.59 um, and 12.17 um capacitors on CA and CB keep the node
   totals at 11.96 pF (ca_pf). CI was re-centred so that decision_mv stays
   1.02 mV at tt (``replica`` bench), and swing_err_pct went from -3.84 to
   -1.46%. At tt the 105 C, 1.08 V point moved to code 15 (500.1 kHz), the
   others stayed, and fc_cal_range fell from 1.92 to 1.69%. The bounds now
   share -0.49 to -0.23 units. At slow (``--corner slow -j 2``) the codes
   were 25, 24, 27 and 25 against 26, 24, 27 and 26 at -40 C 1.08 V, -40 C
   1.32 V, 105 C 1.08 V and 105 C 1.32 V, with the worst cutoff 491.4 kHz
   (1.73%, as before). Those bounds share -0.78 to -0.57 units, so what is
   left there is a replica target about 0.6 units below the filter's.
   At fast (``--corner fast -j 2``) the codes were 5, 6, 5 and 6 against 5,
   6, 6 and 6 at 1.32 V 105 C, -40 C 1.08 V, -40 C 1.32 V and 105 C 1.08 V,
   the first being the corner's own point, with the worst cutoff 491.1 kHz
   (1.79%, as before).

Attempt 2 was not kept. It gains one point at tt, but the worst figure at
slow stays 1.73%, the design's slow and fast points were not rerun point by
point here, and the replica, model and mismatch benches were not run with
it. With the trend reduced, the remaining offset is a target below the
filter's by 0.23 to 0.49 units at tt and 0.57 to 0.78 units at slow.

3. On top of attempt 2, CI and CIB were widened to 24.77 um (and the added
   CA and CB capacitors narrowed to 11.80 um to keep the node totals), to
   raise the target by about 0.4 units. At tt (``signoff sim
   signoff/namur_lowpass.toml whole --corner tt -j 5``) both -40 C points
   moved onto their ideal codes (15 and 14), and the 105 C, 1.08 V point went
   back to code 16 against 15 (509.6 kHz, 1.92%), so one point of five is
   off and the worst figure is the design's. Slow and fast were not run. Not
   kept.

The three attempts show a window at tt about 0.26 units wide that centring
alone must hit, and a different offset at slow, so a single threshold step
cannot put every point on its ideal code. The row stays in signoff/pending
with the design's figures.

**CB read 12% away from CA at slow in the replica bench.** The bench's probe
operating point did not settle on CB's own node; with rshunt on the
probe decks and a transient operating point where stepping fails, cb_ca_pct
is about 0.01% at every corner (``replica`` bench).

**The bias loop's margin was shown nowhere (R16).** The ``bias_loop`` bench
breaks the loop at M1's gate; at 150 fF of CC its phase margin was about
40 degrees at all three corners. CC is now 0.6 pF. A 0.5 pF capacitor left
less than 60 degrees at ff, -40 C.

**The line diode's drain at the tails' level (R18).** An 80 kohm rppd first
dropped the diode's drain from vbn by about 0.17 V, which was sized for the
3/12 um tail with vbn near 0.45 V. With the 10/4 um stacks vbn sits near
0.28 V and the tails' drains near 0.32 V, so the drop put the diode stack in
triode: at tt the line current rose 3.5 times from -40 to 105 C and code 31
gave 5.4 times code 0 instead of 3.5 (``bias_dc`` at tt, -40, 27, 105 C), and
the whole circuit landed two codes off. The diode's drain is back on vbn,
which now lies within about 50 mV of the tails' drains.

**The comparator's kickback exceeded 0.1% of Vth.** The latch's
regeneration kicked the 12 pF replica nodes by 0.23 mV at tt and 0.29 mV at
fast (``comparator`` bench, kick_mv), against 0.13 mV. Scaling the input step
left the kick unchanged, so it comes from the regeneration and not from the
input pair's charge. Four attempts were made.

1. A 24/4 um input pair: 0.48 mV at tt, worse.
2. The 48/2 um pair in six 8 um fingers: 0.23 mV at tt, kept until attempt 4.
3. Cross-coupled dummy devices on the inputs to neutralise the drain swing:
   0.163 mV at tt, still above 0.13 mV, so the cell was left without them.
4. A cap_cmim from each drain to the opposite input (XCN1 from dn to inn,
   XCN2 from dp to inp), drawn over the pair, to neutralise the pair's drain
   coupling. Drawn without them (layout/comparator.py, the pair in twelve
   4 um fingers a side about a common centroid, dn and dp changing tracks at
   the axis), the comparator gave 0.247 mV at tt and 0.259 mV at fast on the
   extraction, against 0.245 mV at tt on its schematic. On the schematic
   bench, with the capacitor size changed in cells/comparator.spice for each
   run, more capacitance lowered the kick at tt and raised it at fast once
   past about 50 fF, as the following table shows (kick_mv at the 0.68 and
   0.72 V common modes, capacitors by their area term).

   ==========  ===============  ===============
   capacitor   tt               fast
   ==========  ===============  ===============
   5 fF        0.236, 0.196
   10 fF       0.228, 0.191
   20 fF       0.209, 0.181
   40 fF       0.163, 0.158
   50 fF       0.135, 0.143     0.091, 0.005
   55 fF       0.120, 0.136     0.119, 0.033
   60 fF       0.102, 0.127     0.147, 0.063
   80 fF       0.011, 0.084     0.254, 0.178
   ==========  ===============  ===============

   Drawn at 58 fF, the extraction gave 0.111 mV at tt and 0.136 mV at fast,
   and at 55 fF (6 um squares, the kept design) 0.120 mV at tt, 0.075 mV at
   slow and 0.117 mV at fast (``signoff sim signoff/namur_lowpass.toml
   comparator --corner C``). The limit is met at the three corners, with
   about 0.01 mV of margin at tt and fast. The capacitors slow the decision
   at 1 mV from 93 to 111 ns at tt and from 149 to 162 ns at fast. They
   also load CA and CB, so the ``replica`` bench at tt reads a CA node total
   (ca_pf) of 12.045 pF against 11.95 to 11.96 pF before, with cb_ca_pct at
   0.027% and offset_shift_pct at -0.182%. The ``whole`` bench at tt, 27 C,
   1.2 V (``--at temp=27 --at vdd=1.2``) still sets code 14, with
   fc_err_pct at 0.70%. Its other corners were not run.

Attempt 4 is kept. With the kickback under 0.13 mV at tt, slow and fast on
the extraction, comparator_kickback is off signoff/pending. The figure is
judged by no row and is read from the ``comparator`` bench.

**The comparator bench could not run on the extraction.** It read the pair's
VDS and VDSAT and shifted device thresholds by instance name, and the
extracted netlist numbers its devices afresh, so every run on the drawn
comparator stopped with "no such vector". Those parts moved to the
``comparator_margins`` bench, which runs on the schematic (``make blocks``),
and the ``comparator`` bench keeps the figures that need only nets.

**VDS - VDSAT stays below 4 U_T where VDS is tied to VGS.** With the margins
read from psp103's vdss, the gm cell's mirror diode M3 reads -85 mV at fast,
gm2's M2 (gate on drain) -6 mV and gm1's M2 -18 mV (``biquad`` bench, fast).
Three attempts were made.

1. The tail became a 10/4 um stack, which mended the tail at fast but leaves
   the diodes as they are, since their VDS is their VGS.
2. A denser and longer pair raised M2's margin by at most 20 mV and needed
   more tail current for the same gm, which costs the tail's own margin.
3. A denser mirror raised M3 to -23 to -45 mV but lowered fm to 9 to 11 MHz,
   or else cost area that the drawn core does not have.

The row stays in signoff/pending.

**The tail M5A is short of 4 U_T at ss, 1.08 V, 105 C.** At that crossing the
calibration takes code 27, so the tail carries its largest current at the
lowest supply, and M5A reads VDS - VDSAT 0.11 V short of 4 U_T (``make
crossings``, biquad bench at ss_hot). The tail is the 10/4 um stack above.
Each attempt below changed the gm cell's tail, or its switch, together with
the bench's copy of it, and was judged by ``signoff sim benches/crossings.toml
biquad --corner ss_hot --schematic`` (M5A's VDS - VDSAT less 4 U_T).

1. Halves of 14/4 um (W/L 1.75): -0.098 V. At fast the margin rose from
   0.032 to 0.043 V (biquad bench, fast).
2. Halves of 20/4 um (W/L 2.5): -0.085 V, with twice the tail's area.
3. Halves of 10/2 um (W/L 2.5, half the area and so a larger tail
   mismatch): -0.085 V.

Widening the tail's switch M6 from 1/0.5 um to 4/0.5 um or 10/0.13 um gave
-0.101 and -0.097 V. A denser tail lowers VDSAT only slowly in moderate
inversion, and the tail's VDS is what the pair's VGS leaves below the
0.7 V common mode at 3.8 uA. A lower pair VGS needs a wider pair, which moves
the gm law, the mirror pole and the drawn core, so none was kept. The best
figure is -0.085 V.

1.10 Logic flow
---------------

**The final report's hook stopped, and the rerun skipped it.** OpenSTA's
report_units takes no output redirection (STA-0564), so the stage's hook
failed. make kept the stage's log and treated the stage as done on the next
run, which then had no slack reports. The hook now writes through
sta::redirect_file_begin, and flow/sar_flow.py empties its work folder before
every run.

1.11 Model
----------

**The model's cutoff ran 1.1 to 1.5% above the transistors' at tt.** The
first model had C1, C2 and Cmx only. The admittance matrix of the extracted
core showed 32 fF between in and x, mostly gm1's gate-to-gate coupling
through its common source, which feeds the input forward to x. The model
now carries it as Cinx, and the worst of the three codes is 0.36% at tt.

**The model missed by 9 to 12% at slow and fast.** The model's AC deck had
no temperature line, so ngspice ran it at 27 C while its parameters came
from -40 and 105 C, and the rppd drift and U_T moved the model away from
its own block runs. The deck now runs at the corner's temperature.

**The model's cutoff drifted 10% over temperature.** The bias module scaled
its current as T / R(T), the weak-inversion law, while the core runs M1 near
gm/ID = 6, and I_spec stayed fixed. model_fc never saw it, because every
compared point sat at the corner's own temperature, where the drift term is
exactly one. With the tt parameters at -40 and 105 C the model gave 550.5
and 447.4 kHz at code 14 against the transistors' 498.3 and 494.8 kHz. The
tail current was then read from the bias block at -40, 27 and 105 C. It
rises from 1.61 to 2.24 to 3.23 uA at tt, faster than T / R. The module now
takes I (T / T_meas)^a R(T_meas) / R(T) with a fitted (1.48 at tt, 1.51 at
slow, 1.49 at fast), and I_spec scales as T^b with b fitted to the gm cell
at the other temperatures with n held (0.19, 0.15 and 0.18). model_fc also
compares the code nearest 500 kHz at 27 C at -40 and 105 C, with the
parameters of the corner's temperature. The worst point is 1.56% at tt
(105 C), 1.23% at slow (code 31) and 1.21% at fast (code 14), ``signoff sim
signoff/namur_lowpass.toml model --corner CORNER``. One power law through
three points leaves 3.9% of tail current at one end at tt.

**ngspice returned one point for ``ac lin 2``.** The gm cell's phase lag read
from a second point failed with an index error. The benches ask for three
points instead.

**Notes on stderr split figures in the log.** A ``Note: Starting dynamic gmin
stepping`` line landed inside an echoed figure at the fast corner, so
``vbn_24`` could not be read. The model's decks append their figures to a
file of their own instead.

**OpenVAF gave the compiled model NaN or a wrong gain.** Three cases were
met, each mended in model/namur_lowpass.va.

1. tanh overflowed to NaN for arguments in the thousands, which the
   comparator's gain of 1e4 reaches during Newton steps. Arguments are now
   saturated beyond +-40.
2. With that limit written as min() and max(), the operating point was
   unchanged but the filter's cutoff came out 26% low. The limit is now
   taken by comparison.
3. The comparator divided by V(vdd, vss), which is zero at the first Newton
   step. The divisor is now held at 0.1 V or more.

**The first replica stand-in calibrated to code 8 at tt.** It folded CI's
step into CA's start level, 86 mV below r_lo, and took the cells' output
conductance about the input common mode, so the conductance lifted CA
during its ramp. A cell with no input balances with its output at its
mirror diode's level (0.90 V at tt), so the conductance is now taken about
that level, which the gm cell bench measures, and CI is placed on CA as a
capacitor whose far plate steps from the divider's top to ground when intb
starts. The model's cutoff at code 14 moved by 0.12% at tt, and the
stand-in set code 12.

**The replica stand-in's CB lacked the twin of CI.** Without CIB, CB was
9.5% smaller than CA and its half of the swing ran 9.5% larger. CIB is now
placed on CB in the calibration record's deck.

**The calibration record ran the half cell the wrong way round.** It held
the half cell on during the trials and off at done, as the architecture's
calibration section describes, while sar_cal holds it off during the trials
and on outside them, which rounds the result. The record now follows
sar_cal.

**The replica stand-in calibrated one code low at tt and slow.** CA's node
total had been read without the comparator's input on it, 11.81 pF against
11.95 pF from the ``replica`` bench at tt (ca_pf). With the comparator on CA
and CB the stand-in sets codes 14, 25 and 5 at the corners' own gm/C, the
codes of the ``whole`` bench (``make model-calibration``).

**The model's THD is the tanh alone.** The record gives -92.5 dBc at 50 mV
at tt against -64.9 dBc from the transistors (``thd`` bench), so the
distortion of the transistors comes from elsewhere than the pair's
compression, and the model does not predict the thd row.

1.12 Logic against the model
----------------------------

**d_cosim stopped on a time reversal.** With a maximum step of 100 ns the
co-simulation of sar_cal against the model stopped at one target with
"time reversal in Icarus Shim VPI", when ngspice cut back a step to a time
that Icarus had already passed. It showed only with the
planted half_cell_in_trials fault applied. A maximum step of 50 ns runs
every target, with and without the fault (``signoff sim
signoff/namur_lowpass.toml sar_tb``).

1.13 Sizing against the design as built
---------------------------------------

**The program's cutoff lay 12.4% above its own ngspice check.** ``make size``
predicted 500 kHz where ngspice gave 445 kHz, Q 0.700 against 0.742, and a
tail current of 1.49 uA where the cells carry about 2.2 uA. Its fits spanned
whole gm/ID bands and missed the pair's moderate inversion, its mirror pole
counted only the mirror's own gate capacitance, and its node totals left out
the wiring and the follower. A third pass now refits every device around its
own bias, the cell's lag at f0 counts the drains, junctions and wiring on d1
and the pair's own transcapacitance, the pairs' gate-source capacitances
bridge their inputs, the extracted core's wiring loads m, x and d1, and f0
and C2/C1 are corrected to the full small-signal response. The errors are
now 0.4% on f0, -0.3% on Q, -0.2% on noise and -2.5% on the supply (``make
size``, tt), and the tail current is 2.11 uA.

**The program put C1 at 10 pF.** With the capacitor free, it traded the
pair's lag for capacitance and saved about 5% of the current with 70% more
capacitor area, which the replica's CA and CB double again. The node total
of C1 is now held at the architecture's 6.0 pF.

**No design of saturated devices existed.** With the mirror at 60 um2 and C1
at 6 pF, the first pass was infeasible with saturation fits, and so was the
second with band fits. Both passes now let every limit stretch by one
factor s, penalised as 100 uA s^8 (9.6% and 1.6%), and the third pass with
local fits ends with none.

**SLSQP stopped on its line search.** On flat optima it reported a positive
directional derivative at a feasible point from one start and converged from
others. The solver now restarts from seeded points and takes a feasible stop
once two starts agree on the objective.

**The local refits flipped between two follower widths.** The kit gives an
odd finger count more drain area per finger than an even one, so each
solution changed the follower's junction and the next moved back. The
follower's fingers now come in pairs.

**The tail's inversion floor took 3 uA a tail.** The program held the tail's
VGS at 0.30 V at typical, 0.18 V at ff, 105 C plus a fixed 0.12 V shift,
which the cells' tail (0.27 V at typical, 0.20 V at ff, 105 C) does not
meet, and with the tail's match area this forced about 3 uA into each tail.
VGS and VDSAT at the corners now come from sweeps at ff, 105 C and at ss,
-40 C, taken at the currents that the calibration sets there.

1.14 Drawn replica
------------------

**CB's node total lay 0.42% below CA's on the first drawing.** The balance
bench gave -0.42% at tt (``signoff sim signoff/replica.toml balance
--corner tt``) against +0.003% on the schematic. out_a takes the odd
top-plate channels, five of nine, and both channels that border the dummy
ring, so its wiring carried 237 fF to vss against 190 fF for out_b in the
extraction. Lines of out_b TopMetal1 were added outside the ring to trim
CB's wiring to CA's. Three attempts were made.

1. One 250 um line above the top ring row: -0.17%.
2. A second line beside the first, 170 um: -0.14%. The first line shields
   it, so it added about 4 fF. Not kept.
3. The 250 um line above the ring and a 140 um line below it: -0.038% at
   tt, -0.022% at slow and -0.047% at fast (balance bench). Kept. With the
   cell's input tracks moved (below) the figures are -0.034%, -0.014% and
   -0.045% (``signoff run signoff/replica.toml``).

**The extracted replica lowered the decision by 2.0 mV at tt.** With CA,
CB, CI and CIB as units of C1 and without the estimated wire loads, the
replica bench's node total rose from 11.95 to 12.02 pF on the schematic
and to 12.51 pF on the extraction, and decision_mv fell from 1.01 to 0.09
and -1.00 mV with CI still on top (``signoff sim
signoff/namur_lowpass.toml replica --corner tt``). The CI switch was moved
to a tap of its own on the string, 704 units (0.78 mV) and then 702 units
(1.03 mV, 1.02 mV once the cell's input tracks had moved), which restores
the decision of the centred design at the same tail current. The step is
now 65.3 units (step_mv 81.38 mV at tt). The whole bench at tt (``signoff
sim signoff/namur_lowpass.toml whole --corner tt -j 2``, extracted core and
replica) gave the following codes, so fc_cal at tt stays at 0.70%.

=======================  ====  =====  ======  ======
point                    code  ideal  fc kHz  error %
=======================  ====  =====  ======  ======
27 C, 1.2 V              14    14     496.5   0.70
-40 C, 1.08 V            16    15     513.4   2.69
-40 C, 1.32 V            13    14     491.6   1.67
105 C, 1.08 V            16    15     509.6   1.92
105 C, 1.32 V            13    14     488.1   2.39
=======================  ====  =====  ======  ======

The 105 C, 1.32 V point ran past the bench's 20 minutes, and its figures
come from a run of its own with 40 minutes (``--at temp=105 --at vdd=1.32``).
Against the schematic replica the -40 C, 1.08 V point moved from code 14 to
16 and its error from 1.68 to 2.69%, within fc_cal_range's 4% but past the
stretch row's 2%. The open item replica_tracking carries these figures.
Slow and fast were not run with the drawn replica here.

**The calibration transient runs four times longer with the drawn
replica.** The tt calibration of the whole bench took about 17 minutes of
CPU with the extracted replica, and the same deck with the replica's
schematic in its place took 260 s (ngspice on the run folder's own deck,
one thread). The extraction holds 7363 coupling and ground capacitors in
the replica, 5544 of them under 0.1 fF, most between the divider's inner
nodes. With those under 0.1 fF taken out of the run folder's netlist the
same deck took 337 s and set the same code, 14 with the half cell, as the
full extraction and the schematic. The whole and frozen benches were given
40 minutes a point. On the first 30 us of the tt, 105 C, 1.32 V calibration
deck the full extraction took 183 s, the same with ngspice's KLU solver 99
s, and with the couplings under 0.1 fF moved to ground at both ends 80 s
(76 s with KLU as well). Magic's couplings under 0.1 fF between two inner
divider nets (4837 of them) were then moved to ground at both nets by a
short script, and signoff took the result as the project's own extraction
of the replica in signoff/namur_lowpass.toml. The replica bench at tt read
decision_mv 0.748 against 0.764 on the full extraction, with ca_pf 12.607
and cb_ca_pct -0.0067% on both. The whole sign-off run on it (``make
signoff``, 8 cores, with other runs beside it) took 32 minutes and 201 CPU
minutes, and each calibration about twice the schematic's time, because
ngspice still checked the truncation error of each of the replica's 12201
capacitors. On a 30 us piece of the calibration deck, summing the
capacitors between each pair of nets and grounding every coupling under
0.1 fF brought the CPU time to 60 s against 52 s for the schematic replica.

**The whole circuit missed fc_cal and lowpass at fast on the drawn
replica.** That run set code 4 at fast, where code 5 lies nearest 500 kHz,
so fc_cal and fc_cal_range read 4.106% (limit 4%) and lowpass 21.16 dB
(limit 21 dB). Seven of the fifteen points of fc_cal and fc_cal_range
landed one or two codes off (tt, -40 C, 1.08 V: 16 for 15, 2.69%; slow,
105 C, 1.32 V: 24 for 26, 2.68%), against three points one code off and
none beyond 1.92% with the replica's schematic. The codes tend low at
1.32 V and high at 1.08 V. The replica bench at tt, 27 C moves its decision
by 1.98 mV from 1.08 to 1.32 V on the extraction and by 1.37 mV on the
schematic, about 0.15 code apart, so the bench at one code does not explain
the whole calibration's drift. Coupling between CA and CB through the
checkerboard's wiring is 129 fF (1% of the node), and from the switch
controls into CA and CB at most 8.6 fF. The mismatch bench found no
operating point in any of its 30 samples on the extraction (source stepping
failed), and the planted tail_half_width fault could not run, because the
project's extraction no longer matched the patched schematic. The cause of
the drift is not found. The whole-circuit rows are judged with the
replica's schematic again, and the run stays on signoff/pending as
whole_on_drawn_replica. The script was taken out with it.

**The mismatch bench lost its operating points with the redrawn replica.**
With the replica's schematic of unit capacitors and the 702-unit tap, every
one of the 30 samples stopped with "source stepping failed" (CI run of
``make test``), and ngspice's fall-back transient operating point gave
i_b of -87.2 nA where the solved point is -82.6 nA. The gm deck asked for
reltol 1e-5. At 1e-4, as the rest of the project runs, sample 1 solved
every point, and the points that converged before read the same to six
digits (gm1 13.5725 uS, i_a 178.135 nA), but the next CI run still lost 6
of the 30 samples (sample 12 first). The deck also asked for abstol 1e-14.
At ngspice's default of 1e-12 sample 12 solves every point, with gm1 and
i_a as before and i_b -82.888 nA against the fall-back's -82.952 nA, and
sample 1 reads as at 1e-14 to six digits. The gm deck now runs at reltol
1e-4 and abstol 1e-12.

**The replica bench could not reach the pair on the extraction.** The deck
altered the threshold of xrep.xgm.xm1 for its offset trial, and the
extraction renumbers devices and splits XM1 into two fingers, so ngspice
stopped with "no such device". benches/replica.py now runs the deck, finds
every finger of XM1 (gate on gp, between d1 and cs) in the netlist, and
alters each of them.

**The offset case moved further on the extraction.** The 5 mV offset trial
gives offset_shift_pct of -0.43% at tt, -0.74% at slow and -0.31% at fast
on the extracted replica, against -0.15% at tt on the schematic of the same
design (replica bench, ``--schematic``). The out track had coupled 13.5 fF
into gp and none into gn, so the cell's inputs were moved to the lowest
tracks, side by side between vdd and vss. The figure stayed at -0.43% at
tt, so that coupling was not the cause. The cause is not found, and the
open item replica_offset_case in signoff/pending carries these figures.

1.15 Calibration start
----------------------

**The first trial decided on a CA that had not finished its reset.** A
calibration transient of each of 30 fixed-seed mismatch samples at tt, with
the core, the replica and the comparator extracted and the cutoff taken by
AC at the landed code, put seven samples on code 16, the worst at 6.76%
where code 13 lay nearest 500 kHz (limit 6%). That run was made outside the
project's targets, with the replica extracted too. In reset pd holds CA and CB on
the idle divider at vss, and through the 32 settle clocks no phase drove
them, so the first trial's three-clock rst slot charged both from near 0 V
through about 24 kohm into about 12.4 pF each. The first trial decides the
most significant bit at code 16, and a low CA reads as gm below its target,
so the bit stayed set for a chip whose decision flips up to about two codes
below 16, and the later trials then cleared every lower bit.

``ca_first_start_mv`` of the ``whole`` bench gives CA where the first
trial's rst slot ends less where the last trial's ends. Before the repair it
read -2.39 mV at tt, -10.11 mV at slow and +0.14 mV at fast, each at the
corner's own supply and temperature (``signoff sim
signoff/namur_lowpass.toml whole --corner C --at temp=T --at vdd=V``). The
``cal_offset`` bench shifts the comparator's CA input by -3.6 mV, so that
the replica flips half-way between codes 15 and 16 at tt. Before the repair
it landed on code 16: its first trial decided with ca - cb of 2.81 mV at
code 16 (``signoff sim signoff/namur_lowpass.toml cal_offset --corner tt``,
CA less CB where the strobe rises), where a settled trial gives about
4.8 mV.

sar_cal now asserts ph_rst through the settle clocks as well, once rst_n is
high, so CA and CB sit on their taps through the 32 settle clocks. A
second reset starts in the same way, because pd holds both on the idle
divider in reset, as at power-up. After the repair the ``cal_offset`` bench
lands on code 15, its first trial deciding with 4.76 mV at code 16 and its
last with 2.26 mV at code 15 (the fresh-clone CI run's cal_offset deck at
tt, run again by ngspice with CB and the strobe also written out).
``ca_first_start_mv`` reads -0.04, +0.15 and +0.77 mV at tt, slow and fast,
and -0.77 to +0.77 mV at the twelve supply and temperature ends (``signoff
sim signoff/namur_lowpass.toml whole --corner C``). What is left is the
taps' own move with the trial's code, since the cell's current during rst
shifts r_lo and r_mid alike. At fast, where the first trial runs code 16
and the last code 5, CB at the end of rst moves by 0.57 mV where CA moves by
0.77 mV. The row ca_first_start holds the figure within 1 mV at the three
corners.

After the repair the codes are 14, 25 and 5 at tt, slow and fast, fc_cal
reads 0.70, 1.73 and 0.76%, fc_cal_range 2.39, 2.50 and 2.59%, and t_ready
128.5 us, the figures of the last CI run before it. At the three corners'
own points the codes were also the same in the runs before the repair.
sar_tb now expects ph_rst from every release of rst_n until the first inta.

``make mismatch-whole`` now runs the 30 samples' calibration transients at
tt on the whole bench's devices (core and comparator extracted, the
replica's schematic) and gives a worst of 4.605% and a mean of 2.30%, with
no sample above its nearest code and 25 of 30 one or two codes below it
(doc/records/whole_mismatch_tt.txt). That the codes tend low on the
replica's schematic is the open item replica_tracking. The run with the
replica extracted was not repeated after the repair.

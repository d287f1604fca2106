# namur_lowpass

namur_lowpass is a 500 kHz second-order Butterworth anti-alias filter for the
sensor channel of an industrial transmitter chip on IHP SG13G2. Two Gm cells
and two cap_cmim capacitors form a two-integrator biquad, and an NMOS source
follower drives the 2 pF load. A beta-multiplier bias ties the cells' gm to
one rppd resistor. At power-up a replica Gm-C integrator, a StrongARM
comparator and a 5-bit SAR compare gm/C against the 1 MHz bench clock and
trim the shared bias current, then power down. The filter runs from 1.08 to
1.32 V over -40 to 105 C with an input common mode of 0.7 V.

```
             vref                          clk  rst_n
              |                             |     |
       +------v------+  taps  +---------+  +v-----v-----+
       | rppd divider|------->| replica |->| comparator |--> sar_cal (RTL)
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
```

## 1. Results

The table lists each row of the specification with its latest figure, from
`signoff run signoff/namur_lowpass.toml` and `signoff run signoff/biquad.toml`
(the CI job), and the same benches one at a time with
`signoff sim signoff/namur_lowpass.toml BENCH --corner CORNER`. The biquad
core is drawn (section 3), and every whole-circuit bench simulates it from its
extraction with the other blocks on their schematics; the last column says
which. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives)
and fast (ff, 1.32 V, 105 C, bcs passives). fc_cal_range gives the worst of
its four points (-40 and 105 C at 1.08 and 1.32 V) at each corner.

| row | limit | tt | slow | fast | status, run |
|---|---|---|---|---|---|
| fc_cal, cutoff after calibration (% from 500 kHz) | at most 4 | 0.70 | 1.73 | 0.76 | met, extracted core, `whole` |
| fc_cal_stretch | at most 2 | 0.70 | 1.73 | 0.76 | met, extracted core, `whole` |
| fc_cal_range (worst of four points, %) | at most 4 | 1.92 | 1.73 | 1.79 | met, extracted core, `whole` |
| fc_mismatch (% worst of 30 samples) | at most 6 | 4.49 | | | met, schematic, `mismatch` at tt |
| fc_frozen, 27 C code over -40 to 105 C (%) | at most 8 | 1.04 | 1.83 | 1.79 | met, extracted core, `frozen` |
| noise, 100 Hz to 1 MHz (uVrms) | at most 250 | 95.8 | 81.1 | 114.5 | met, extracted core, `noise` |
| thd, 50 mV at 50 kHz (dBc) | at most -40 | -64.9 | -64.5 | -65.0 | met, extracted core, `thd` |
| idd_idle, calibration idle (uA) | at most 12 | 10.0 | | | met, extracted core, `whole`, tt only |
| t_ready, ramp to final code (us) | at most 150 | 128.5 | 128.5 | 128.5 | met, `whole` with the SAR in d_cosim |
| lowpass_tt, 50 kHz over 1.5 MHz tone (dB) | 17 to 21 | 20.19 | | | met, extracted core, `whole` |
| lowpass (dB) | 17 to 21 | 20.19 | 20.14 | 20.49 | met, extracted core, `whole` |
| peaking (dB) | at most 0.5 | 0 | 0 | 0 | met, extracted core, `ac` (Q 0.708, 0.703, 0.712) |
| core_peaking, drawn core alone (dB) | at most 0.5 | 0 | 0 | 0 | met, extracted, `core` in signoff/biquad.toml (Q 0.709, 0.702, 0.715) |
| bias_startup (us) | at most 30 | 24.9 | 28.8 | 12.1 | met, schematic, `startup` |
| bias_loop_pm (degrees) | at least 60 | 75.7 | 78.9 | 76.3 | met, schematic, `bias_loop` |
| model_fc (%) | at most 3 | | | | pending, no model yet |
| sar_bench (failures) | 0 | 0 | | | met, RTL in Icarus, `sar_tb` |
| sar_setup, sar_hold, sar_route | slack >= 0, no violation | | | | pending, no flow script yet |

The whole bench calibrates to code 14 at tt, 25 at slow and 5 at fast. Over
the fifteen points of fc_cal and fc_cal_range the code lands on the code whose
AC cutoff lies nearest 500 kHz at eight points and one code beside it at the
other seven, with codes from 5 to 27, so at least four codes stay spare at each
end. Untrimmed (code 14) the cutoff is 496.5 kHz at tt, 398.0 kHz at slow and
629.0 kHz at fast. The supply current with the calibration idle is 8.3 uA at
slow and 13.3 uA at fast, and up to 15.7 uA at ss, 105 C, where no row holds
it. The mismatch bench gives a gm ratio sigma of 1.11% between gm1 in the
biquad and the replica's cell, and a comparator offset sigma of 0.62 mV. noise
and thd run at the code whose AC cutoff lies nearest 500 kHz, which is the
calibrated code at tt and fast and one code above it at slow.

On a fresh clone with an empty HOME, `.ci/run` took 851 s of wall time and
88 minutes of CPU on 8 cores, against the 30 minutes that CI aims at. The
sign-off of the whole circuit took 742 s of it.

Rows marked pending are listed in signoff/pending with their reasons, and CI
prints that list. Design failures and their fixes are kept in
doc/failures.rst, and the review findings with the runs that cover them in
doc/design_review.rst.

### 1.1 Crossings

`make -j6 crossings` runs each block's shortest bench and the whole bench at
the corners that the specification's ranges allow beyond the three above,
outside CI, on the schematic blocks with the extracted core in the whole
bench (benches/crossings.toml). Each corner writes build/crossings/CORNER.log.
The last run gave the following figures.

| corner | code (ideal) | spare low, high | fc_err_pct | reject_db | result |
|---|---|---|---|---|---|
| ss, 1.08 V, 105 C, wcs | 27 (27) | 27, 4 | 0.38 | 19.94 | rows met; idle current 15.7 uA (the 12 uA row holds at tt only) |
| ff, 1.08 V, 105 C, bcs | 6 (6) | 6, 25 | 0.65 | 20.22 | rows met; idle current 13.3 uA |
| ff, 1.32 V, -40 C, bcs | 5 (6) | 5, 26 | 1.79 | 20.66 | rows met |
| ss, 1.08 V, -40 C, bcs | 7 (8) | 7, 24 | 1.86 | 20.46 | rows met |
| ff, 1.32 V, 105 C, wcs | 22 (23) | 22, 9 | 1.58 | 20.35 | rows met; idle current 14.7 uA |
| ff, 1.08 V, 105 C, wcs | 24 (24) | 24, 7 | 0.24 | 20.09 | rows met; idle current 14.9 uA |

The block benches at the same corners print every margin. At ss, 1.08 V,
105 C the gm cells' tail (M5A) reads VDS - VDSAT 0.11 V short of 4 U_T in the
biquad bench, and bias_startup reads 27.4 us (limit 30 us). make prints
FAILED for a corner where a row misses, here the idle current.

## 2. Running

The tools are those of the machine image: ngspice 45 with the kit's OSDI
models and the d_cosim code model, Icarus Verilog, KLayout with its Python
module, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off command, which runs the kit's DRC, LVS and extraction on the drawn
core. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. The
Python packages are in requirements.txt.

Set up and calibrate the whole circuit at typical (prints the calibrated
code and cutoff):

```
python3 -m pip install -r requirements.txt
make layout
make cal
```

Run the tests and the sign-off (this is the command that CI runs):

```
make test
```

`make test` runs pytest on the measurement, sizing, device-range, rule and
mismatch code, draws the core and runs the project's own layout rules on it
(`make rules`), then `signoff run signoff/namur_lowpass.toml` and
`signoff run signoff/biquad.toml`, then the block benches at the three corners
(`make blocks`), which print every saturation margin. The design is not
signed off yet: the sign-off runs end in `SIGNOFF OPEN`, because the items in
signoff/pending are still open. Other targets are listed below.

| target | does |
|---|---|
| `make size` | ngspice sweeps of sg13_lv_nmos and sg13_lv_pmos at tt, fast and slow, fits, and the geometric program, with tables of model against simulation (section 4) |
| `make sim CORNER=slow TEMP=105` | every bench at one corner through `signoff sim` (`BENCH=whole` for one) |
| `make cal` | the whole bench at tt |
| `make layout` | draws the biquad core into build/gds/biquad.gds and writes doc/biquad_layout.png |
| `make rules` | LU.b and the wide-metal spacing rules measured on the drawn core by layout/rules.py |
| `make blocks` | the block benches at tt, slow and fast, four at a time |
| `make -j6 crossings` | the shortest bench of each block and the whole bench at the crossings (section 1.1), outside CI |

## 3. Drawn core

The biquad core (both gm cells with their tails and switches, C1 and C2) is
drawn by layout/biquad.py from the kit's PCells in KLayout, with explicit
wires and no router. Pairs and mirrors are common-centroid with dummies, and
C1 and C2 are 31 and 14 units of one cap_cmim array (11.21 um units) with a
dummy ring, placed point-symmetric so that both centroids coincide. The core
measures 156.4 by 152.6 um. signoff/biquad.toml runs the kit's DRC and LVS
and the `core` bench on its extraction, and signoff/namur_lowpass.toml takes
the extracted core into every whole-circuit bench. layout/rules.py measures
LU.b (N+ outside a well within 20 um of a contacted substrate tie) and the
wide-metal spacing rules on the drawing; its tests use small drawn cases in
tests/cases/layout/.

![drawn biquad core](doc/biquad_layout.png)

Figure: drawn biquad core (doc/biquad_layout.png), generated by `make layout`
from layout/biquad.py.

## 4. Sizing

`make size` sizes the gm cells and the follower by geometric programming
(Yoon et al., "Design Optimization of Gm-C Filters via Geometric
Programming", Sect. 4). It sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice
at typical, at ff and 105 C and at ss and -40 C, over length (0.5 to 10 um),
gate, drain and source-bulk voltage, and reads gm, gmb, gds, the gate,
transcapacitance, overlap and junction capacitances, VDSAT and the drain
noise at 100 Hz and 1 MHz. Monomial models per um of width in current
density and length are fitted in log space, and the program minimises the
supply current of the two cells and the follower in convex log form with
scipy.

Every device is first solved with its saturation fit. Devices whose gm/ID
bound is active are refitted with subthreshold fits and the program is
solved again (Sect. 4.1). A third pass refits every device around its own
bias, as the monomial that touches a quadratic fit of the sweep there, and
repeats until the sizes hold still. It follows the pair into moderate
inversion (gm/ID 12.4, 38% of its peak), where neither band fit holds. The
band fits admit no design on their own, so in the first two passes every
limit may stretch by one heavily penalised factor (9.6% and 1.6% in the
last run), and the third pass ends with none. The noise limit's pole term
g_m2 C1 + (g_ds1 + g_ds5) C2 is handled by bisection on the pole proximity
until the assumed and solved ratios agree within 1% (Sect. 4.2). The f0
and C2/C1 equalities are corrected until the full small-signal response
gives 500 kHz and Q = 0.707.

The program holds the following limits, at typical unless a corner is
named. Corner limits are taken at the current that the calibration sets
there, where gm/C holds with the capacitors at bcs (fast) or wcs (slow).

| limit | value | binding in the last run |
|---|---|---|
| cell lag at f0, as an effective pole f0 / (2 lag) | at least 8 MHz | yes |
| follower pole, 2 pF load, its own source junction and the sink's drain | at least 7.5 MHz (6 MHz with 25% for the corners) | yes |
| node total of C1 | at most 6.0 pF (the plan's capacitor area, also CA and CB) | yes |
| mirror area | at least 60 um2 | yes |
| pair offset, 3 sigma | at most 5 mV | yes |
| tail current sigma | at most 0.6% | yes |
| mirror diode VSG at fast | at least 4 U_T + 50 mV | yes |
| tail VDS - VDSAT at fast and slow, two-half stack | at least 4 U_T | at fast |
| pair output device VGS and tail VGS at fast | at least 4 U_T + 50 mV | no |
| pair input device VDS and sink VDS at slow | at least 4 U_T + 50 mV | no |
| noise at x, 100 Hz to 1 MHz | at most 125 uVrms (half the specification's limit) | no |
| finger width, segment length | at most 10 um, mirror fingers in fours, follower fingers in pairs, tail in two halves | |

The cell lag counts the mirror pole at d1 (both mirror gates with their
source overlaps, M4's gate-drain overlap, the drain junctions of M3 and M1
with the kit's finger geometry, M1's gate-drain overlap and 28 fF of
wiring), M4's gate-drain feed and the pair's own transcapacitance. The
`gm_cell` bench reads the same lag as fm_eff_mhz, 8.5 MHz at tt, slow and
fast. The nodes m and x take the pair gates, whose gate-source halves sit
in series between the two inputs of each cell, the output drains, the
follower and the extracted core's wiring (159 fF on m and 145 fF on x,
43.5 fF of it between them, from `signoff sim signoff/biquad.toml core
--corner tt`). The sink is sized with the vbs line in cells/bias.spice and
taken as given.

The last run of `make size` (typical, 27 C) gave the following comparison,
in the form of that paper's Table 3. The program's figures are model
figures, and ngspice simulates the program's sizes as schematic devices in
their fingers and segments, with the same wiring as estimated loads and the
tails and the sink fed from ideal currents into their own copies.

| figure | target | program | ngspice | error |
|---|---|---|---|---|
| f0 | 500 kHz | 500.0 kHz | 498.2 kHz | 0.4% |
| Q | 0.707 | 0.707 | 0.709 | -0.3% |
| noise at x, 100 Hz to 1 MHz | 125 uVrms or less | 107.9 uVrms | 108.1 uVrms | -0.2% |
| supply of the two cells and the follower | least | 7.04 uA | 7.23 uA | -2.5% |

The supply reads 2.5% high in ngspice, mostly because the sink copies its
fixture diode with 0.2 V more VDS. The table below gives the sizes (W/L in um) of
the last run, rounded to 0.5 um and whole capacitor units, beside those in
cells/.

| device | program | rounded | cells/ |
|---|---|---|---|
| pair M1, M2 | 1.89/5.81 | 2/6 | 2/6 |
| mirror M3, M4 | 57.1/1.05, 8 fingers | 60/1, 8 fingers | 60/1, 8 fingers |
| tail M5A, M5B | 8.07/9.70, two halves | 8/10, two 5 um halves | 10/8, two 4 um halves |
| follower M1 | 60.2/0.5, 8 fingers | 60/0.5, 8 fingers | 40/0.5, 4 fingers |
| follower sink M2 | given | 8/8 | 8/8 |
| C1, C2 drawn | 5.760 pF, 2.577 pF | 31 and 14 units | 31 and 14 units |
| tail current | 2.108 uA | | 2.17 uA at code 14, half cell off (`bias_dc`, tt) |
| follower current | 2.828 uA | | 2.67 uA (`bias_dc`, tt) |

The rounded design gives f0 495.5 kHz against 493.7 kHz in ngspice, Q 0.710
against 0.712 and noise 106.9 against 107.0 uVrms. Two sizes in cells/
differ on purpose, as noted beside the devices. The tail's 10/8 um keeps
4 U_T on its upper half at ff, 105 C at the `gm_cell` bench's 2.9 uA,
where the program's 8/10 um holds it only at the calibrated 2.5 uA. The
follower's 40/0.5 um needs 0.8% more current than 60/0.5 um for the same
pole and loads x with a third less gate.

## 5. Layout of the repository

The repository holds the following folders.

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the top level namur_lowpass.spice |
| rtl/ | sar_cal.sv, the calibration SAR |
| benches/ | ngspice decks, the whole-circuit bench scripts and the SAR testbench |
| sizing/ | `make size` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the drawn biquad core (biquad.py) and the project's own layout rules (rules.py) |
| tests/ | pytest cases, test inputs (cases/) and planted faults (faults/) |
| doc/ | design review table and design notes |

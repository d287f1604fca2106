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
| sar_setup, worst setup slack (ns) | at least 0 | 598.837 | | | met, routed logic, worst of the flow's slow and fast corners, `sar_flow` |
| sar_hold, worst hold slack (ns) | at least 0 | 0.172 | | | met, routed logic, worst of the flow's slow and fast corners, `sar_flow` |
| sar_route, detailed routing violations | 0 | 0 | | | met, `sar_flow` |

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
| `make size` | ngspice sweeps of sg13_lv_nmos and sg13_lv_pmos, fits, and the geometric program, with a table of model against simulation |
| `make sim CORNER=slow TEMP=105` | every bench at one corner through `signoff sim` (`BENCH=whole` for one) |
| `make cal` | the whole bench at tt |
| `make flow` | the calibration logic through the stock OpenROAD flow (section 4) |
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

## 4. Calibration logic flow

sar_cal is taken from RTL to a routed layout by the stock OpenROAD flow
scripts on the ihp-sg13g2 platform. flow/config.mk holds the settings,
flow/sar_cal.sdc the 1 MHz clock, 5% early and late derates on cells and nets,
and port budgets of 200 ns at inputs and outputs. The flow repairs and times
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of sg13g2_stdcell
from the kit, with a hold margin of 0.1 ns. flow/sar_flow.py runs the flow in
build/sar_flow (in the run folder under signoff), reads the worst path of
each path group at each corner from flow/worst_paths.tcl's reports, reads the
violations left by detailed routing, and prints the figures of the sar_setup,
sar_hold and sar_route rows. The flow takes about 100 s on one thread.

The clock gate is the module sar_clock_gate in rtl/sar_cal.sv. Yosys, which
defines `SYNTHESIS`, takes the kit's integrated clock gate sg13g2_lgcp_1, so
the flow checks the enable's setup and hold at the gate. Icarus, in sar_tb
and in the whole bench's d_cosim, runs the same function as a latch that is
open while clk is low and an AND gate.

`signoff sim signoff/namur_lowpass.toml sar_flow` gave the following figures
on the routed layout, with parasitics extracted by OpenRCX.

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack (ns) | 598.837 | 599.519 | 598.837 |
| hold slack (ns) | 0.416 | 0.172 | 0.172 |
| detailed routing violations | | | 0 |

The worst setup path runs from rst_n to pd through the port budgets, and the
worst hold path is a register's own count loop. The layout is 121.0 by
121.0 um with the power ring, and holds 164 standard cells (2411 um2, 34% of
the core) besides fill, of which 22 are registers and 24 are repair buffers.

## 5. Sizing

`make size` sweeps sg13_lv_nmos and sg13_lv_pmos at typical over length,
gate voltage, drain voltage and source-bulk voltage, fits monomial models of
gm, gds, gate capacitance and VGS per width in log space, and solves the
biquad's geometric program in convex log form with scipy (Yoon et al.,
"Design Optimization of Gm-C Filters via Geometric Programming", Sect. 4).
Every device is first solved with its saturation model. Devices whose gm/ID
bound is active are refitted with subthreshold models and the program is
solved again. The noise constraint's pole term g_m2 C1 + (g_ds1 + g_ds5) C2
is handled by bisection on the pole proximity until the assumed and solved
ratios agree within 1%. The program minimises the supply current of the two
cells and the follower under f0, Q, the mirror pole (8 MHz), the follower
pole, matching areas, VGS and headroom limits at the corners, gm/ID and
noise. It ends with a table of model against ngspice in the form of that
paper's Table 3.

The last run of `make size` (typical, 27 C) gave the following table.

| figure | target | program | ngspice | error |
|---|---|---|---|---|
| f0 | 500 kHz | 500.0 kHz | 445.0 kHz | 12.4% |
| Q | 0.707 | 0.700 | 0.742 | -5.8% |
| noise at x, 100 Hz to 1 MHz | 80 uVrms or less | 80.0 uVrms | 80.9 uVrms | -1.2% |
| supply of the two cells | least | 2.99 uA | 3.06 uA | -2.5% |

In the second pass the mirror and follower took subthreshold models, and
the pair and tail kept saturation models. The pair came out at 2.81/2.85 um
with 0.75 uA per device, the mirror at 43.7/1.37 um, the tail at 4.36/8.26 um,
C1 = 7.35 pF and C2 = 3.67 pF. The f0 error comes from the pair's moderate
inversion, at the edge of its saturation fit.

The cells were sized at the bench from there. The program's mirror pole
counts only the mirror's own gate capacitance, so the cells needed about
1.1 uA per pair device, against the program's 0.75 uA, to reach 8 MHz with
the pair's drain and the diode's wiring included (``gm_cell`` bench, fm of
9.3 MHz at tt). The cells' devices and the reason for each size are given
beside each device in cells/.

## 6. Layout of the repository

The repository holds the following folders.

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the top level namur_lowpass.spice |
| rtl/ | sar_cal.sv, the calibration SAR |
| flow/ | the stock OpenROAD flow's settings, constraints and script for sar_cal |
| benches/ | ngspice decks, the whole-circuit bench scripts and the SAR testbench |
| sizing/ | `make size` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the drawn biquad core (biquad.py) and the project's own layout rules (rules.py) |
| tests/ | pytest cases, test inputs (cases/) and planted faults (faults/) |
| doc/ | design review table and design notes |

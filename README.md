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

The datasheet, doc/datasheet.rst, gives the pins, operating conditions,
electrical characteristics over corners and crossings, the calibration
sequence, power-down and area.

## 1. Results

The table lists each row of the specification with its latest figure, and
the project's own rows last, from
`make test` in CI, which runs `signoff run` on signoff/namur_lowpass.toml,
signoff/biquad.toml, signoff/comparator.toml and signoff/replica.toml. The
same benches run one at a time with `signoff sim signoff/namur_lowpass.toml
BENCH --corner CORNER`. The biquad core, the comparator and the replica are
drawn (section 3). Every whole-circuit bench takes the core and the
comparator from their extractions and the replica, the bias and the
follower from their schematics, which the last column calls "core and
comparator extracted". Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V,
-40 C, wcs passives) and fast (ff, 1.32 V, 105 C, bcs passives).
fc_cal_range gives the worst of its four points (-40 and 105 C at 1.08 and
1.32 V) at each corner.

| row | limit | tt | slow | fast | status, run |
|---|---|---|---|---|---|
| fc_cal, cutoff after calibration (% from 500 kHz) | at most 4 | 0.70 | 1.73 | 0.76 | met with the replica's schematic; missed at fast with the drawn replica (4.106%); core and comparator extracted, `whole` |
| fc_cal_stretch | at most 2 | 0.70 | 1.73 | 0.76 | not met: up to 2.59% at the supply and temperature ends (fc_cal_range); core and comparator extracted, `whole` |
| fc_cal_range (worst of four points, %) | at most 4 | 2.39 | 2.50 | 2.59 | met, core and comparator extracted, `whole` |
| fc_mismatch (% worst of 30 samples) | at most 6 | 3.66 | | | met, core and comparator extracted, `mismatch` at tt (gm1 in the extracted core against the replica's schematic cell) |
| fc_frozen, 27 C code over -40 to 105 C (%) | at most 8 | 1.04 | 3.26 | 1.79 | met, core and comparator extracted, `frozen` |
| noise, 100 Hz to 1 MHz (uVrms) | at most 250 | 95.8 | 81.1 | 114.5 | met, core and comparator extracted, `noise` |
| thd, 50 mV at 50 kHz (dBc) | at most -40 | -64.9 | -64.5 | -65.0 | met, core and comparator extracted, `thd` |
| idd_idle, calibration idle (uA) | at most 12 | 9.96 | | | met, core and comparator extracted, `whole`, tt only |
| t_ready, ramp to final code (us) | at most 150 | 128.5 | 128.5 | 128.5 | met, `whole` with the SAR in d_cosim |
| lowpass_tt, 50 kHz over 1.5 MHz tone (dB) | 17 to 21 | 20.24 | | | met, core and comparator extracted, `whole` |
| lowpass (dB) | 17 to 21 | 20.24 | 20.19 | 20.49 | met, core and comparator extracted, `whole` |
| peaking (dB) | at most 0.5 | 0 | 0 | 0 | met, core and comparator extracted, `ac` |
| core_peaking, drawn core alone (dB) | at most 0.5 | 0 | 0 | 0 | met, extracted, `core` in signoff/biquad.toml (Q 0.709, 0.702, 0.715) |
| comparator_offset, drawn comparator, sigma of 30 samples (mV) | at most 0.75 | 0.394 | | | met, extracted, `offset` in signoff/comparator.toml at tt |
| replica_balance, CB against CA, drawn replica (%) | -0.5 to 0.5 | -0.034 | -0.014 | -0.045 | met, extracted, `balance` in signoff/replica.toml |
| bias_startup (us) | at most 30 | 18.7 | 22.3 | 16.2 | met, schematic, `startup` |
| bias_loop_pm (degrees) | at least 60 | 73.2 | 76.4 | 74.1 | met, schematic, `bias_loop` |
| model_fc, model against transistors, worst of codes 0, 14, 31 and of the 27 C code at -40 and 105 C (%) | at most 3 | 1.56 | 1.23 | 1.21 | met, model against the transistors with the core and comparator extracted, `model` (section 6) |
| sar_bench (failures) | 0 | 0 | | | met, RTL in Icarus and in d_cosim against the model, `sar_tb` |
| sar_setup, worst setup slack (ns) | at least 0 | 598.685 | | | met, routed logic, worst of the flow's slow and fast corners, `sar_flow` |
| sar_hold, worst hold slack (ns) | at least 0 | 0.172 | | | met, routed logic, worst of the flow's slow and fast corners, `sar_flow` |
| sar_route, detailed routing violations | 0 | 0 | | | met, `sar_flow` |
| ca_first_start, CA at the first trial's reset end less the last trial's (mV), own row | -1 to 1 | -0.04 | 0.15 | 0.77 | met, core and comparator extracted, `whole` |
| cal_offset_code, code with a -3.6 mV shift at the comparator's CA input, own row | 15 | 15 | | | met, core and comparator extracted, `cal_offset` at tt |

The whole bench calibrates to code 14 at tt, 25 at slow and 5 at fast. Over
the fifteen points of fc_cal and fc_cal_range the code lands on the code whose
AC cutoff lies nearest 500 kHz at four points and one code below it at the
other eleven, with codes from 5 to 26, so at least five codes stay spare at
each end. The replica's tap for CI was centred on its extraction, where the
decision at tt reads 1.0 mV lower than on its schematic, so on the schematic
the codes tend one low. Untrimmed (code 14) the cutoff is 496.5 kHz at tt,
398.0 kHz at slow and 629.0 kHz at fast. The supply current with the
calibration idle is 8.25 uA at slow and 13.3 uA at fast, and up to 15.5 uA
at ss, 105 C, where no row holds it. The mismatch bench gives a mean error of
2.05%, a gm ratio sigma of 1.09% between gm1 in the biquad and the replica's
cell, and a comparator offset sigma of 0.49 mV. That bench assumes that the
search ends on the code the replica asks for. `make mismatch-whole` runs each
of the 30 samples' calibration transient on the whole circuit at tt (core and
comparator extracted, replica's schematic) and takes the AC cutoff at the
landed code (doc/records/whole_mismatch_tt.txt): worst 4.605% (sample 2,
code 12 where 14 lies nearest), mean 2.30%, five samples on the nearest
code, 18 one below it and seven two below, none above. noise and thd run at
the code whose AC cutoff lies nearest 500 kHz.

On a fresh clone with HOME set to an empty folder and python3 3.11.7 first on
the PATH, `.ci/run` took 1105 s of wall time (1086 s by its own count) and
116.1 minutes of CPU (6836 s user, 130 s system) on 8 cores, against the 30
minutes and 180 CPU minutes that CI aims at. The sign-off of the whole
circuit took 886 s of it for its rows, with the model bench, the flow and
the logic's co-simulation, and 58 s for its planted faults. All four
sign-off runs ended in `SIGNOFF PASS`, with every binding row of the
specification met on the blocks named above and the five planted faults
caught; the stretch row gates nothing and is not met at the supply and
temperature ends. Every figure in the table above comes from that
run.

Rows marked pending are listed in signoff/pending with their reasons, and CI
prints that list. Design failures and their fixes are kept in
doc/failures.rst, and the review findings with the runs that cover them in
doc/design_review.rst.

### 1.1 Crossings

`make -j6 crossings` runs each block's shortest bench and the whole bench at
the corners that the specification's ranges allow beyond the three above,
outside CI (benches/crossings.toml). Each corner writes
build/crossings/CORNER.log. The whole-bench figures below are from the last
full run, made before the replica and the comparator were drawn, with the
extracted core and every other block on its schematic. The crossings have
not been run again on the drawn replica and comparator.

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
biquad bench. bias_startup reads 12.4 to 19.3 us at the six crossings
(`signoff sim benches/crossings.toml startup --corner CORNER`). make prints
FAILED for a corner where a row misses, here the idle current.

### 1.2 Block benches

`make blocks` runs the block benches on the schematics at tt, slow and fast,
outside CI, and prints the least saturation margin of each (VDS - VDSAT from
the model's own operating point, less 4 U_T) with the devices that read
below it (benches/block_table.py). Its last run, with the block runs two at
a time, took 5.3 minutes of wall time and gave the following table.

| block | tt | slow | fast | below 4 U_T |
|---|---|---|---|---|
| gm_cell | 56 mV (m5) | 82 mV (m5) | -76 mV (m3) | m2 at fast, m3 at fast |
| biquad | 60 mV (gm1_m5) | 72 mV (gm2_m5) | -86 mV (gm1_m3) | gm1_m2 at fast, gm1_m3 at fast, gm2_m2 at fast, gm2_m3 at fast |
| follower | 232 mV (m2) | 172 mV (m2) | 294 mV (m2) | none |
| bias_dc | -1 mV (m8) | 106 mV (m8) | -119 mV (m8) | m8 at tt, m11 at fast, m8 at fast, m9 at fast, c31_m8 at fast |
| replica | 51 mV (worst) | 38 mV (worst) | -87 mV (worst) | worst at fast |
| comparator_margins | 275 mV (worst) | 316 mV (worst) | 270 mV (worst) | none |

The devices below 4 U_T are those whose VDS is tied to VGS by connection
(the mirror diodes M3, M2 with its gate on its drain, the line diode M8 and
the bias's diodes M9 and M11), listed in signoff/pending as
saturation_margins. The replica's worst is its cell's mirror diode. The
comparator's tail is a clocked switch and is left out of its figure.

## 2. Running

The tools are those of the machine image: ngspice 45 with the kit's OSDI
models and the d_cosim code model, Icarus Verilog, KLayout with its Python
module, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off command, which runs the kit's DRC, LVS and extraction on the drawn
core. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. The
Python packages are in requirements.txt. `make venv` installs them into a
virtual environment in .venv, because a system Python may refuse installs
of its own (PEP 668), and every make target and .ci/run use that
environment.

Set up and calibrate the whole circuit at typical (prints the calibrated
code and cutoff):

```
make venv
make layout
make cal
```

Run the tests and the sign-off (this is the command that CI runs):

```
make test
```

`make test` runs pytest on the measurement, sizing, device-range, rule,
mismatch, model-fitting, flow-report, datasheet and cal_offset code and on the compiled
model, draws the core, the replica and the comparator and runs the project's
own layout rules on them (`make rules`), then `signoff run` on
signoff/namur_lowpass.toml, signoff/biquad.toml, signoff/comparator.toml
and signoff/replica.toml. The block benches, which print every saturation
margin but judge no row, run outside CI (`make blocks`, section 1.2).

The project's own open items in signoff/pending (the replica's tracking and
offset case, and the saturation margins of the diodes and of the tail at
one crossing) judge no row of the specification, and each has three
recorded attempts. whole_on_drawn_replica lists the whole circuit's miss
of fc_cal at fast with the replica's extraction, with the figures of its
runs, and the bias, the follower and the fourth-order version stand there
as not built. Other targets are listed below.

| target | does |
|---|---|
| `make size` | ngspice sweeps of sg13_lv_nmos and sg13_lv_pmos at tt, fast and slow, fits, and the geometric program, with tables of model against simulation (section 5) |
| `make sim CORNER=slow TEMP=105` | every bench at one corner through `signoff sim` (`BENCH=whole` for one) |
| `make cal` | the whole bench at tt |
| `make flow` | the calibration logic through the stock OpenROAD flow (section 4) |
| `make layout` | draws the biquad core, the replica and the comparator into build/gds/ and writes their pictures in doc/ |
| `make rules` | LU.b and the wide-metal spacing rules measured on each drawn block by layout/rules.py |
| `make blocks` | the block benches at tt, slow and fast, four at a time, then the table of section 1.2, outside CI |
| `make -j6 crossings` | the shortest bench of each block and the whole bench at the crossings (section 1.1), outside CI |
| `make model CORNER=slow` | the model bench at one corner (section 6) |
| `make records` | every model record of section 6.4 at tt, slow and fast, outside CI (`make model-cutoff` for one) |
| `make mismatch-whole` | the whole bench on 30 mismatch samples at tt, each with its own calibration transient, into doc/records/whole_mismatch_tt.txt, outside CI |
| `make datasheet` | the whole, frozen and noise benches at tt, slow and fast, then the datasheet's curves and area estimate from doc/datasheet.py, outside CI |

## 3. Drawn blocks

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

The calibration replica is drawn by layout/replica.py in the same way. Its
gm cell is drawn by the function that draws the core's (layout/gm_cell.py).
CA, CB, CI and CIB are 56, 56, 6 and 6 units of the core's 11.21 um
cap_cmim in one array with a dummy ring. CA and CB take the two colours of
a checkerboard, and CI and CIB lie in the two middle rows as each other's
point reflection, so that every group's centroid is the array's centre. The
720-unit divider is one serpentine string of identical rppd units (2/1.33
um) with a dummy on vss at each row end, and every tap sits on a unit
boundary. The switches and gates stand in one row of NMOS and one of PMOS
beside the gm cell, and each terminal rises on its own Metal2 or Metal4
lane to a Metal3 track of its net. The replica measures 256.3 by 273.1 um.
signoff/replica.toml runs DRC, LVS and the `balance` bench (CB's node total
against CA's) on Magic's full extraction, with the planted fault
replica_ci_plate_shorted (CI's bottom plate drawn whole, caught by LVS).
cb_ca_pct reads -0.034%, -0.014% and -0.045% at tt, slow and fast (limit
0.5%, `signoff run signoff/replica.toml`).

The whole-circuit benches still take the replica's schematic. One sign-off
run with the replica's extraction in signoff/namur_lowpass.toml (its
couplings under 0.1 fF between inner divider nets moved to ground, to bring
each calibration transient from about four times the schematic's time to
about twice) set code 4 at fast where code 5 lies nearest 500 kHz, so
fc_cal read 4.106% against 4% and lowpass 21.16 dB against 21 dB, and the
mismatch bench found no operating point. The cause is not found, and the
item stands on signoff/pending as whole_on_drawn_replica
(doc/failures.rst, section 1.14).

![drawn replica](doc/replica_layout.png)

Figure: drawn replica (doc/replica_layout.png), generated by `make layout`
from layout/replica.py.

The StrongARM comparator is drawn by layout/comparator.py in the same way.
Its input pair is one row of 24 fingers of 4 um, twelve a side in the drain
pattern ABBAABBAABBA with a dummy finger at each end. The cross-coupled pairs,
the precharge devices, the buffers and the set-reset latch are mirrored about
the vertical axis, so that sn and sp carry the same devices. dn and dp
change tracks at the axis, so that both drain lines see the same neighbours.
The sn and sp lines run one above the other between the NMOS and PMOS rows
without changing tracks, so their wiring is close to equal but not exactly.
Two 55 fF cap_cmim squares over the pair join each drain to the opposite
input (dn to inn, dp to inp) and neutralise the pair's drain coupling, which
brings the kickback onto the 12 pF inputs under 0.13 mV at tt, slow and fast
(doc/failures.rst, section 1.9). The comparator measures 65.2 by 26.9 um.

signoff/comparator.toml runs the kit's DRC and LVS and the `offset` bench
(benches/offset.sp) over 30 mismatch samples on the extraction, and
signoff/namur_lowpass.toml takes the extracted comparator into every bench
that holds it. Over those samples at tt the offset has a sigma of 0.394 mV
and a mean of -0.321 mV (`signoff run signoff/comparator.toml`). Without
mismatch the `comparator` bench reads offset_mv of 0.23 mV at both common
modes on the extraction at tt (`signoff sim signoff/namur_lowpass.toml
comparator --corner tt`) and 0.03 mV on the schematic, so the drawing adds
about 0.2 to 0.3 mV of systematic offset.

![drawn comparator](doc/comparator_layout.png)

Figure: drawn comparator (doc/comparator_layout.png), generated by `make
layout` from layout/comparator.py.

## 4. Calibration logic

sar_cal asserts ph_rst through the 32 settle clocks after rst_n rises and
through the first three clocks of each trial. The replica therefore holds CA
and CB on their divider taps from the release of reset, and the first trial
starts from the levels that the later trials start from (doc/failures.rst,
section 1.15). The row ca_first_start holds CA where the first trial's reset
ends within 1 mV of where the last trial's ends, at tt, slow and fast.
The `cal_offset` bench calibrates the whole circuit at tt with a -3.6 mV
source in series with the comparator's CA input, a fixture of that bench
alone, which puts the replica's flip half-way between codes 15 and 16. The
row cal_offset_code asks for code 15, with the half cell on at done.

The `sar_tb` bench runs two testbenches of rtl/sar_cal.sv and prints the sum
of their failures. benches/sar_tb.sv, in Icarus, runs calibrations against
targets across the range with the replica's decision written in
SystemVerilog, checks every phase, ph_rst included from every release of
rst_n until the first inta, and fails on any unknown output in and after
reset. benches/sar_model.py runs the same RTL in ngspice's d_cosim
against the bias, replica, comparator and filter modules of the Verilog-A
model (section 6), with the replica's capacitance set so that the decision
flips at a chosen fractional code. Ten such targets from -1.5 to 32.8 codes
sweep gm/C over the range and beyond it, and each run must end with done
high and the code whose final current, half cell on, lies nearest the
target. `signoff sim signoff/namur_lowpass.toml sar_tb` gave 0 failures in
both, and the planted fault half_cell_in_trials gave 477 in Icarus and three
missed codes of ten against the model.

### 4.1 Flow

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
| setup slack (ns) | 598.685 | 599.457 | 598.685 |
| hold slack (ns) | 0.414 | 0.172 | 0.172 |
| detailed routing violations | | | 0 |

The worst setup path runs from rst_n to ph_rst through the port budgets,
and the worst hold path is a register's own count loop. The layout is 121.7
by 121.7 um with the power ring, and holds 168 standard cells (2484 um2, 35%
of the core) besides fill, of which 22 are registers and 29 are repair
buffers.

## 5. Sizing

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
| node total of C1 | at most 6.0 pF (the capacitor area of the architecture, also CA and CB) | yes |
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

## 6. Model

model/namur_lowpass.va is a behavioural model of the filter and its
calibration in Verilog-A, compiled by OpenVAF. Every module is continuous in
time, because OpenVAF compiles cross, timer, transition, idtmod and absdelay
but simulates them wrongly. Logic inputs are read through a tanh 20 mV wide
about vdd/2 (about the parameter threshold in namur_replica). The tail current is carried between modules as a voltage on
the `tail` node, 1 V per uA.

### 6.1 Modules

The file holds four modules with the following ports.

| module | ports | function |
|---|---|---|
| namur_bias | trim4 trim3 trim2 trim1 trim0 half tail vdd vss | tail current I_u (N0 + code + h half), scaled by (T/T0)^a R(T0)/R(T), the bias core's fitted law |
| namur_lowpass | in out tail vss | biquad core with C1, C2, Cmx and Cinx, two tanh cells with the mirror pole-zero pair, and the follower |
| namur_replica | vp vn level rst integrate out tail vss | replica cell integrating its input into its capacitor while integrate is high, reset to level while rst is high |
| namur_comparator | inp inn out vdd vss | tanh stage of gain 1e4 (parameter) with an input offset and a 50 MHz pole, out between vss and vdd |

In namur_lowpass each cell gives Iout = I_tail tanh(gm Vd / I_tail) through
Gm(s) = gm (1 + s/2wm) / (1 + s/wm), taken as a direct half and a mirrored
half with its pole at wm. gm follows the tail current as
gm = I / (2 n U_T) * 2 / (1 + sqrt(1 + 4 I / I_spec)), which holds in weak
and moderate inversion. wm scales as a power of the tail current. Each cell
has an output conductance gm / A0 about the level where it balances (its
output at its mirror diode's level). The follower is a gain with a level
shift behind an output resistance that gives its measured pole into 2 pF.
Each cell adds white output noise in proportion to gm and flicker noise in
proportion to gm squared, and the follower adds white and flicker noise at
its output.

The tail current follows I(T) = I(T0) (T/T0)^a R(T0)/R(T), where T0 is the
temperature the parameters were fitted at and R is rppd with the kit's
tc1 = 170 ppm/K and tc2 = 0.4 ppm/K2 about 27 C. a is 1 for a beta
multiplier in weak inversion and is fitted to the bias block, whose M1 runs
near gm/ID = 6. I_spec scales as (T/T0)^b, and n is held.

### 6.2 Parameters

The `model` bench (benches/model.py) sets every parameter at the corner it
runs at, from short simulations of the blocks in the netlist that signoff
gives it. The table lists the sources.

| parameter | block simulation |
|---|---|
| I_u, N0, h | bias cell at every code, half on, and at code 14 with half off, loaded by three gm cells and the follower; tail current of one gm cell, fitted by least squares |
| n, I_spec, A0 | one gm cell fed from a current into a copy of its tail, at seven tail currents from 0.8 times code 0 to 1.25 times code 31; gm at 1 kHz, fitted in log space |
| wm and its exponent | pole at code 14 from gm1's phase lag at 500 kHz in the extracted core, exponent from the gm cell's lag over the seven currents |
| C1, C2, Cmx, Cinx | extracted core with the follower and the bias at code 14, with in, m and x held at their levels through 1 ohm and driven one at a time; capacitances from the admittance matrix at 500 kHz |
| follower gain, pole, shift | the same run, out against x |
| noise | .noise of the gm cell's output current at code 14 and of the follower's output with x held, fitted as white plus 1/f |
| a | tail current of the bias cell at code 14 at -40 and 105 C and at the corner's temperature, with the loads of the I_u run, fitted in log space through the corner's point |
| b | the gm cell of the n and I_spec run at the other two temperatures, I_spec fitted there with n held, then a power law through the corner's point |

The following table lists the parameters of the last runs
(`signoff sim signoff/namur_lowpass.toml model --corner CORNER`).

| parameter | tt | slow | fast |
|---|---|---|---|
| I_u (nA) | 80.11 | 48.19 | 139.2 |
| N0, h (units) | 13.47, 0.422 | 12.94, 0.441 | 13.99, 0.411 |
| tail at code 14 (uA) | 2.241 | 1.323 | 3.965 |
| n, I_spec (uA) | 1.385, 0.726 | 1.269, 0.514 | 1.456, 0.840 |
| gm at code 14, law / gm1 in the core (uS) | 13.44 / 13.41 | 11.89 / 11.75 | 15.31 / 15.40 |
| A0 | 36.7 | 41.0 | 32.7 |
| fm at code 14, core / cell (MHz) | 8.53 / 8.76 | 7.61 / 7.72 | 9.83 / 10.09 |
| C1, C2 (pF) | 6.090, 2.895 | 6.672, 3.157 | 5.507, 2.634 |
| Cmx, Cinx (fF) | 72.1, 32.3 | 70.1, 29.3 | 75.0, 35.8 |
| follower gain, pole (MHz) | 0.883, 7.23 | 0.886, 7.50 | 0.880, 8.27 |
| a (tail law), worst fit error | 1.479, 3.9% | 1.508, none (two points) | 1.487, none (two points) |
| tail at code 14, -40 / 105 C (uA) | 1.614 / 3.230 | 1.323 / 2.674 | 1.980 / 3.965 |
| b (I_spec law) | 0.192 | 0.152 | 0.183 |

h is fitted with N0 and I_u, with code 14 with the half cell off as its one
point, so it takes up the DAC's bow at code 14 (about 0.08 units). The half
cell itself gives 0.50 units there (the model bench's DAC deck at tt, code
14 with and without it), so the model's calibration rounds 0.08 units below
the transistors'.

Cinx is mostly gm1's gate-to-gate coupling through its common source. The
model's cutoff ran 1.1 to 1.5% high at tt without it.

### 6.3 Comparison

The bench then runs AC of the whole circuit (bias, replica, comparator and
follower on their schematics, the extracted core) and of the model, both at
codes 0, 14 and 31 with the half cell on at the corner's temperature, and
at the frozen code at -40 and 105 C. The frozen code is the code whose AC
cutoff lies nearest 500 kHz at 27 C on the corner's process, which the
calibration lands on or beside. The model keeps the parameters of the
corner's temperature at -40 and 105 C. The bench prints the worst -3 dB
cutoff difference as model.fc_err_pct. The table gives the cutoffs of the
last runs.

| code | tt, transistors / model (kHz) | slow | fast |
|---|---|---|---|
| 0 | 312.5 / 312.9 | 245.4 / 248.0 | 407.2 / 404.4 |
| 14 | 496.5 / 495.5 | 398.0 / 401.6 | 629.0 / 621.4 |
| 31 | 662.7 / 665.1 | 537.2 / 543.8 | 824.7 / 821.9 |
| frozen code | 14 | 26 | 6 |
| frozen code at -40 C | 498.3 / 500.3 | 499.5 / 505.4 | 508.5 / 512.5 |
| frozen code at 105 C | 494.8 / 487.1 | 490.8 / 485.2 | 512.3 / 506.1 |
| fc_err_pct | 1.56 | 1.23 | 1.21 |

Each corner takes about 25 s. With the tail following T / R(T) and I_spec
held, the tt parameters put the model's cutoff at code 14 10.5% above the
transistors' at -40 C and 9.6% below at 105 C (doc/failures.rst). The
model's output noise from 100 Hz to 1 MHz at the code nearest 500 kHz (96.8, 76.7 and 123.3 uVrms at tt, slow and
fast, `make model-noise`) lies within 8% of the `noise` bench on the
transistors (95.8, 81.1 and 114.5 uVrms), although no noise figure was
fitted to that bench.

### 6.4 Records

`make records` runs benches/model_records.py through benches/records.toml
at tt, slow and fast and writes each table to doc/records/, named after the
record and the corner. Every table is from the model, with parameters from
the block simulations of its own corner, and names its generator. The
records are the following.

| target | record | result at tt |
|---|---|---|
| `make model-cutoff` | cutoff at every code 0 to 31 | code 14 nearest 500 kHz (25 at slow, 6 at fast) |
| `make model-thd` | THD of a 50 kHz tone from 10 to 300 mV peak at the code nearest 500 kHz | -92.5 dBc at 50 mV |
| `make model-noise` | output noise density from 1 Hz to 100 MHz, with its total from 100 Hz to 1 MHz | 96.8 uVrms |
| `make model-calibration` | the SAR on namur_replica and namur_comparator with gm/C from 0.70 to 1.40 times the corner's, then the filter's cutoff at the code it sets | code 14, 495.5 kHz at 1.00 |

The model's only nonlinearity is the cells' tanh, so its THD lies far below
the transistors' (-64.9 dBc at 50 mV, `thd` bench at tt) and the THD record
bounds the cells' own compression only.

The calibration record runs the SAR with the half cell off during its
trials and on at done, as sar_cal does. Each of its trials starts with CA
and CB settled on their taps, as sar_cal's first trial does after the
settle clocks. At the corners' own gm/C the
replica and comparator modules set codes 14, 25 and 5, the codes of the
`whole` bench, and the calibrated cutoff stays within 2.4% of 500 kHz from
0.75 to 1.40 times the typical gm/C at tt. At slow the code reaches 31 at
0.90 times that corner's gm/C, and at fast it reaches 0 at 1.20 times.

## 7. Layout of the repository

The repository holds the following folders.

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the top level namur_lowpass.spice |
| rtl/ | sar_cal.sv, the calibration SAR |
| flow/ | the stock OpenROAD flow's settings, constraints and script for sar_cal |
| model/ | namur_lowpass.va, the Verilog-A model (section 6) |
| benches/ | ngspice decks, the whole-circuit bench scripts and the SAR testbench |
| sizing/ | `make size` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the drawn biquad core (biquad.py), replica (replica.py) and comparator (comparator.py), the shared gm cell (gm_cell.py) and the project's own layout rules (rules.py) |
| tests/ | pytest cases, test inputs (cases/) and planted faults (faults/) |
| doc/ | the datasheet (datasheet.rst) with its curves and their generator (datasheet.py), the design review table, the failures, and the model records (records/) |

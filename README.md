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

The table lists each row of the specification with its latest figure. Every
figure comes from `signoff run signoff/namur_lowpass.toml` (the CI job) on the
schematic with estimated wire loads, unless the row says otherwise. No block
is drawn yet, so no figure is extracted, and no figure comes from a model.
Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast
(ff, 1.32 V, 105 C, bcs passives).

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| fc_cal, cutoff after calibration (% from 500 kHz) | at most 4 | 0.32 | 0.16 | 0.57 | met, schematic (the row asks for the extracted core: pending) |
| fc_cal_stretch | at most 2 | 0.32 | 0.16 | 0.57 | met, schematic (stretch) |
| fc_mismatch (% over 30 samples) | at most 6 | | | | pending, no mismatch bench yet |
| fc_frozen, 27 C code over -40 to 105 C (%) | at most 8 | 1.66 | 7.02 | 1.25 | met, schematic |
| noise, 100 Hz to 1 MHz (uVrms) | at most 250 | 95.9 | 80.7 | 115.2 | met, schematic (the row asks for the extracted core: pending) |
| thd, 50 mV at 50 kHz (dBc) | at most -40 | -64.8 | -63.3 | -65.0 | met, schematic |
| idd_idle, calibration idle (uA) | at most 12 | 9.96 | | | met, schematic, tt only |
| t_ready, ramp to final code (us) | at most 150 | 128.5 | 128.5 | 128.5 | met, schematic with the SAR in d_cosim |
| lowpass_tt, 50 kHz over 1.5 MHz tone (dB) | 17 to 21 | 19.86 | | | met, schematic |
| lowpass (dB) | 17 to 21 | 19.86 | 19.67 | 20.33 | met, schematic |
| peaking (dB) | at most 0.5 | 0 | 0 | 0 | met, schematic (Q 0.71, 0.70 and 0.72) |
| bias_startup (us) | at most 30 | 19.1 | 22.7 | 14.8 | met, schematic |
| model_fc (%) | at most 3 | | | | pending, no model yet |
| sar_bench (failures) | 0 | 0 | | | met, RTL in Icarus |
| sar_setup, sar_hold, sar_route | slack >= 0, no violation | | | | pending, no flow script yet |

The whole bench calibrates to code 14 at tt, 29 at slow and 2 at fast, each
equal to the code whose AC cutoff lies nearest 500 kHz. Untrimmed (code 14),
the cutoff is 501.6 kHz at tt, 402.3 kHz at slow and 628.3 kHz at fast. The
supply current with the calibration idle is 8.3 uA at slow and 13.1 uA at
fast, where no row holds it. One whole-bench run at tt takes about 4 minutes
of CPU (`make cal`), and the sign-off run takes 4 minutes on 8 cores (25
minutes of CPU). The whole CI job (.ci/run on a fresh clone: pytest, the
sign-off run and the block benches at three corners) took 9.5 minutes on 8
cores and 30 minutes of CPU.

Rows marked pending are listed in signoff/pending with their reasons, and CI
prints that list. Design failures and their fixes are kept in
doc/failures.rst, and the review findings with the runs that cover them in
doc/design_review.rst.

## 2. Running

The tools are those of the machine image: ngspice 45 with the kit's OSDI
models and the d_cosim code model, Icarus Verilog, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line
of `SIGNOFF PASS` from `signoff` is signed off. The Python packages are in
requirements.txt.

Set up and calibrate the whole circuit at typical (prints the calibrated
code and cutoff):

```
python3 -m pip install -r requirements.txt
make cal
```

Run the tests and the sign-off:

```
make test
```

`make test` runs pytest on the measurement and sizing code, then
`signoff run signoff/namur_lowpass.toml`, then the block benches at the three
corners (`make blocks`), which print every saturation margin. The design is
not signed off yet: the sign-off run ends in `SIGNOFF OPEN`, because the
items in signoff/pending are still open. Other targets:

| target | does |
|---|---|
| `make size` | ngspice sweeps of sg13_lv_nmos and sg13_lv_pmos, fits, and the geometric program, with a table of model against simulation |
| `make sim CORNER=slow TEMP=105` | every bench at one corner through `signoff sim` (`BENCH=whole` for one) |
| `make cal` | the whole bench at tt |

## 3. Sizing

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

## 4. Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the top level namur_lowpass.spice |
| rtl/ | sar_cal.sv, the calibration SAR |
| benches/ | ngspice decks, the whole-circuit bench scripts and the SAR testbench |
| sizing/ | `make size` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, test inputs (cases/) and planted faults (faults/) |
| doc/ | design review table and design notes |

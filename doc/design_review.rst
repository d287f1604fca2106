=====================================
namur_lowpass design review findings
=====================================

1. Findings
===========

The architecture was reviewed before design work by hand calculation against
the specification and the kit's model files, and a second time by reading the
plan and the specification. A third round read the landed design's netlists,
decks and run logs, and the plan for drawing every block and for the
fourth-order version (R19 to R28). The table lists each fault that held, how
severe it was, the fix in the design, and the bench or run that covers it.
Rows marked pending name a part that is not built yet, and signoff/pending
lists them. R25 and R26 concern the fourth-order version and are entered
with it. R29 was found later, by calibrating mismatch samples on
transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The search truncated, so the code ended a whole LSB low (2.5% at a
       code near 7) and the cutoff budget summed past 4%.
     - breaks fc_cal, fc_frozen
     - The search rounds with the half-unit DAC cell (see S1 for its sense).
     - ``whole`` prints ``code`` beside ``code_ideal`` (AC search) and
       ``code_distance``; ``sar_tb`` sweeps the target in 0.1 LSB steps.
   * - R2
     - The Gm cell's mirror pole-zero pair raised Q and the cutoff by 5 to 10%
       where the replica cannot see it.
     - breaks fc_cal, lowpass, model_fc
     - fm of 8 MHz or more in sizing and in the cell, current and capacitors
       doubled, tap ratio centred at tt.
     - ``gm_cell`` prints ``fm_mhz``; ``ac`` prints ``q`` and
       ``peaking_db``; model pending.
   * - R3
     - At ff, 105 C the replica's output device left saturation at the bottom
       of the reset window, so the swing read 1.5 to 22% high.
     - breaks fc_cal, lowpass at fast
     - CA = CB = 2 C1, window at and above the step's common mode.
     - ``replica`` prints ``swing_mv`` against ``swing_pred_mv`` and the
       window margins at every corner.
   * - R4
     - Weak-inversion diodes and pair output devices had VDS of one to three
       U_T at ff, 105 C.
     - breaks fc_frozen, fc_cal
     - Pairs dense enough for VGS >= 0.18 V at ff, 105 C, tails and line
       diodes in strong inversion, the K:1 pair's M1 driven by a follower.
     - Each block bench prints ``vds_margin_*`` (VDS - 4 U_T) at every
       corner; ``frozen``.
   * - R5
     - The mismatch budget left out the load mirrors and took the worst of 30
       at 2.2 sigma.
     - breaks fc_mismatch
     - Mirrors of 60 um2 or more, comparator offset sigma <= 0.75 mV, worst of
       30 at 2.9 sigma.
     - ``mismatch`` (30 fixed-seed samples at tt, row fc_mismatch).
   * - R6
     - CA carried other parasitics than C1, leaving the cutoff 2 to 5% off.
     - breaks lowpass_tt, fc_cal
     - The core is drawn (layout/biquad.py) and simulated from its
       extraction; C2/C1 and the replica's threshold step are centred on
       the extracted core at tt.
     - ``fc_cal`` and ``fc_cal_range`` at every corner on the extracted
       core; ``core`` (signoff/biquad.toml).
   * - R7
     - Resets into taps of unequal Thevenin resistance gave a start error
       that the offset current did not cancel.
     - erodes margin
     - Inputs shorted to the common-mode tap during both resets, equal
       reset-path resistance.
     - ``replica`` case with a 5 mV input offset prints
       ``offset_shift_pct``.
   * - R8
     - The divider ratio moved with the rppd corner through the fixed contact
       resistance.
     - erodes margin
     - One string of identical units with every tap on a unit boundary.
     - ``replica`` prints ``ratio_vth_vs`` at every corner.
   * - R9
     - The replica's tanh and output-conductance terms overflowed their line.
     - erodes margin
     - Typical values folded into the tap ratio, only the spread budgeted.
     - ``replica`` swing error against 12 T gm Vs / CA; ``fc_cal``.
   * - R10
     - The vbs line's noise was under-budgeted.
     - erodes margin
     - vbs low-pass filtered with rppd and cap_cmim inside the bias block.
     - ``noise`` lists the largest contributions.
   * - R11
     - 50 mV tones in the whole bench would compress the rejection figure.
     - breaks lowpass by the bench
     - Tones of 10 mV peak.
     - ``whole``.
   * - R12
     - The DAC range had almost no room at its top.
     - erodes margin at slow
     - Typical lands at code 14. The DAC of A1 left two codes spare at each
       end; R13 widened it.
     - ``whole`` prints ``code_spare_low`` and ``code_spare_high``.
   * - S1
     - The half-unit cell was planned on during trials. A high decision
       clears the trial bit, so that keeps the largest code with
       code + 0.5 below target, and with the cell off at done the result is
       0.5 to 1.5 LSB low (ideal 4.4 ends at 3, -3.8% before other errors).
     - breaks fc_cal
     - The cell is off during trials and on at done and in reset, so the
       search finds floor(target) and the half unit rounds it. Benches that
       set a final code set half high.
     - ``sar_tb`` sweeps the target from 0 to 32 in 0.1 LSB steps and fails
       any result more than half an LSB away; the planted fault
       ``half_cell_in_trials`` must make it fail.
   * - A1
     - With the pair in moderate inversion (R4) and the bias core in weak
       inversion, the frozen-code cutoff drifted by 13% over -40 to 105 C
       (fc_frozen 8.3 to 12.4% against 8%).
     - breaks fc_frozen
     - The core's M1 runs at about six times the pair's current density
       (gm/ID near 6), so the pair's gm follows 1/R1, with a 150 fF dominant
       pole at d1 against a relaxation oscillation. The DAC offset is 21
       units instead of 32 (codes span 0.61 to 1.48 of code 14). This
       changes the plan's subthreshold core and its DAC range, and has not
       had the plan's independent review at the time; the second round
       (R13 to R18) is that review.
     - ``frozen`` at every corner; ``startup``; ``whole`` prints the code
       and its spare codes at each end.
   * - R13
     - The trim range ran out at ss, 1.08 V, 105 C (code 31, 5.46% low), and
       ff at -40 C landed at code 2, because the pair in moderate inversion
       follows only about the 0.55th power of its current.
     - breaks fc_cal_range
     - DAC offset of 12 units of 4/9 I: codes 0 and 31 give 0.48 and 1.62
       of code 14's line current (``bias_dc`` at tt). A pair nearer weak
       inversion was not taken, because the pair must keep VGS >= 0.18 V at
       ff, 105 C (R4). Over the fifteen points of fc_cal and fc_cal_range
       the codes land from 5 to 27, at least four spare at each end.
     - ``whole`` prints ``code_spare_low`` and ``code_spare_high`` at every
       point of fc_cal_range; ``make crossings`` for the passives-crossed
       corners (README).
   * - R14
     - The calibration landed up to two codes from the ideal code, in a
       direction that followed supply and temperature.
     - erodes margin, breaks fc_cal_range
     - Cause: the replica's halves ran Vth/2 apart, so the cell's output
       conductance (gm ro of 36 to 47) entered the decision as
       go Vth / (4 gm Vs) with the opposite sign to its effect on the
       filter. Mend: the threshold is split between CB's start on r_mid and
       a capacitor step on CA (CI), so both halves run over nearly the same
       range. The code now lands within one code of the ideal code at all
       fifteen points, on it at eight, and fc_cal_range is met with
       1.92% at worst; the remaining one-code offsets are listed in
       signoff/pending (replica_tracking).
     - ``whole`` at every point of fc_cal_range (``code``,
       ``code_ideal``); ``replica`` prints ``swing_err_pct`` and
       ``step_mv``.
   * - R15
     - Devices outside the model's valid range (L up to 50 um, fingers up to
       60 um) carried the temperature behaviour.
     - erodes margin
     - Every long device is a series stack of equal segments of 10 um or
       less on one gate, every wide one is fingered; the reason stays beside
       each device. fc_frozen is 1.04% at tt, 1.83% at slow and 1.79% at
       fast after the change.
     - tests/test_devices.py lists every device of cells/ and fails outside
       L 0.13 to 10 um and finger W 0.15 to 10 um; ``frozen`` at every
       corner.
   * - R16
     - The bias core's loop stability was shown nowhere, with a hand phase
       margin of 40 to 55 degrees, and g overshot at the start-up's
       release.
     - erodes margin
     - CC of 0.6 pF at d1 puts the crossover at 180 to 250 kHz, below g's
       pole: phase margin 75.7, 78.9 and 76.3 degrees at tt, slow and fast,
       65.2 at ff, 1.32 V, -40 C (0.5 pF gave 59.8 there). At slow, g is
       210 mV and d1 274 mV above their final values at release and the core
       settles in 28.8 us (limit 30 us). The planted fault cc_first_size
       (CC back at 150 fF, about 40 degrees) must fail bias_loop_pm.
     - ``bias_loop`` (row bias_loop_pm); ``startup`` prints
       ``g_release_v``, ``d1_release_v`` and their overshoot.
   * - R17
     - The margins printed as VDS - 4 U_T overstated the strong-inversion
       devices.
     - erodes margin unseen
     - Every block bench prints VDS - VDSAT from psp103's own vdss beside
       the old margins, held to 4 U_T. The tails became 10/4 um stacks to
       hold it at ff, 105 C. Devices whose VDS equals their VGS by
       connection (the mirror diodes, the line diode stack, and gm2's M2
       with its gate on its drain) read below 4 U_T at fast; they are listed
       in signoff/pending (saturation_margins).
     - ``gm_cell``, ``biquad``, ``follower``, ``bias_dc``, ``replica`` and
       ``comparator`` at every corner (``make blocks``) and at the
       crossings (``make crossings``).
   * - R18
     - At slow the frozen cutoff fell 5.5% from 27 to 105 C; the tail sat at
       0.26 V of VDS against 0.49 V for the line diode.
     - erodes margin
     - The tails are now 10/4 um stacks whose gate sits near 0.28 V at tt,
       so the line diode's drain on vbn lies within about 50 mV of the
       tails' drains (0.27 V against 0.32 V at tt, ``bias_dc`` and
       ``replica``). An 80 kohm drop sized for the old tail put the diode
       in triode and was taken out (doc/failures.rst). fc_frozen at slow is
       1.83%, inside the 6% aimed at.
     - ``frozen`` at every corner.
   * - R19
     - The model scaled the tail current as T / R(T) and held I_spec, so
       with the tt parameters its cutoff at code 14 ran +10.5% at -40 C and
       -9.6% at 105 C off the transistors'. model_fc compared only at the
       corner's own temperature, where the drift term is one.
     - breaks the model's claim to cover resistor drift
     - The tail law I (T / T_meas)^a R(T_meas) / R(T) is fitted to the bias
       block at -40 and 105 C (a = 1.48 at tt), and I_spec scales as T^b
       fitted to the gm cell (b = 0.19 at tt). model_fc takes the worst of
       codes 0, 14 and 31 and of the code nearest 500 kHz at 27 C run at
       -40 and 105 C with the parameters of the corner's temperature:
       1.56%, 1.23% and 1.21% at tt, slow and fast.
     - ``model`` at every corner (row model_fc), which prints the
       exponents and each point; tests/test_model.py and
       tests/test_model_fit.py for the law.
   * - R20
     - The datasheet said the replica, the comparator and the divider draw
       no current with pd high, and the replica bench read 162 nA at fast
       (4.3 nA at tt).
     - low, a wrong statement
     - The datasheet's power-down section gives the leakage at every corner
       and says that it is not lowered: 4.2, 0.4 and 161.7 nA for the
       replica and divider, 5.0, 3.2 and 36 nA for the comparator with its
       strobe low, at tt, slow and fast on the extracted blocks.
     - ``replica`` (ivdd_pd_na) and ``comparator`` (istatic_na) at every
       corner.
   * - R21
     - On a Python that refuses installs into the system (PEP 668), such as
       the machine's /usr/bin/python3, the set-up's pip install stopped with
       externally-managed-environment.
     - breaks the first command for a new user
     - ``make venv`` makes .venv with ``python3 -m venv`` from
       requirements.txt, every make target puts it first on the PATH, and
       .ci/run calls it (installing python3-venv where Debian leaves it
       out). With /usr/bin/python3 (3.13.5) first on the PATH and an empty
       HOME, .ci/run passed on a fresh clone.
     - .ci/run on a fresh clone with an empty HOME and the system Python
       first on the PATH (README, section 1).
   * - R22
     - M5 sensed vsr, which waits for CF to charge, so M6 held the core at
       twice its current until release. bias_startup read 28.8 us at slow
       and 27.4 us at ss, 1.08 V, 105 C against 30 us.
     - erodes margin
     - M5 senses g (2/10 um) and CS is 2.4 pF, large enough to hold x up at
       ff, 105 C while the core is still low. bias_startup reads 18.7,
       22.3 and 16.2 us at tt, slow and fast and at most 19.3 us at the six
       crossings, inside the 22.5 us aimed at.
     - ``startup`` at every corner (row bias_startup) and at the crossings
       (``make crossings``).
   * - R23
     - CA and CB were four 41.92 um plates each against C1's 11.21 um units,
       so CA/C1 was no unit count and the perimeter shares differed (0.25%
       against 0.95% in the kit's model).
     - erodes margin once drawn
     - CA, CB, CI and CIB are 56, 56, 6 and 6 units of the core's cap_cmim
       in one array with a dummy ring, so CA with CI is twice C1's 31 units.
       CI's far plate moved to a tap at 702 units, re-centred on the
       extracted replica at tt. cb_ca_pct reads -0.034%, -0.014% and
       -0.045% at tt, slow and fast (limit 0.5%). fc_cal on the extracted
       replica met tt but missed fast (4.106%), so the whole circuit is
       judged with the replica's schematic (pending,
       whole_on_drawn_replica).
     - ``balance`` in signoff/replica.toml (row replica_balance); ``whole``
       on the extracted replica, one run (doc/failures.rst).
   * - R24
     - fc_mismatch was labelled schematic, but gm1 came from the extracted
       core in every sample.
     - low
     - The README names the source of each part. gm1 is taken from the
       extracted core and the comparator from its extraction, with the
       replica, the bias and the follower on their schematics. On the
       replica's extraction the bench found no operating point (pending,
       whole_on_drawn_replica).
     - ``mismatch``, whose run folders hold the netlist (cells.spice).
   * - R27
     - The CI budget was inconsistent, with 130 CPU minutes in 1240 s and
       more drawn blocks and long transients to come.
     - CI would miss its aim
     - CI aims at 30 minutes on 8 cores and 180 CPU minutes. ``make
       blocks`` left ``make test`` and is a recorded target (README,
       section 1.2). The fresh-clone run took 1379 s and 140.5 CPU
       minutes. The replica's extraction made each calibration transient
       about four times longer, and twice with its smallest couplings
       grounded, which the budget cannot carry for the whole circuit
       (doc/failures.rst).
     - The fresh-clone CI figures in the README (section 1).
   * - R28
     - 0.5 LSB of DNL let the rounding reach 0.75 LSB, looser than the
       cutoff budget.
     - a row that would not guard its budget
     - The specification's limit is 0.4 LSB (bias_dac_dnl in
       signoff/bias.limits.toml). The bias is not drawn yet, so the row
       stands on signoff/pending as not built.
     - ``dac`` in signoff/bias.toml, once the bias is drawn (pending).
   * - R29
     - The first trial's CA was charged from 0 V in three clocks, 2.4 mV
       (tt) to 10 mV (slow) short, so the MSB could stay set.
     - breaks fc_mismatch
     - ph_rst also through the settle clocks.
     - ca_first_start, cal_offset_code, sar_tb.

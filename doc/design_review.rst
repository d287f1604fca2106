=====================================
namur_lowpass design review findings
=====================================

1. Findings
===========

The architecture was reviewed before design work by hand calculation against
the specification and the kit's model files, and a second time by reading the
plan and the specification. The table lists each fault that held, how severe
it was, the fix in the design, and the bench or run that covers it. Rows
marked pending name a part that is not built yet; signoff/pending lists them.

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
     - Mismatch bench pending.
   * - R6
     - CA carried other parasitics than C1, leaving the cutoff 2 to 5% off.
     - breaks lowpass_tt, fc_cal
     - Node totals with estimated wire loads now, read from the extracted
       netlist once the core is drawn.
     - ``fc_cal`` at every corner; extracted node capacitances pending.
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
     - Typical lands at code 14. With the DAC of A1 the whole bench lands at
       code 29 at slow and 2 at fast, two codes spare at each end instead of
       three (listed in signoff/pending).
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
       had the plan's independent review yet (listed in signoff/pending).
     - ``frozen`` at every corner; ``startup``; ``whole`` prints the code
       and its spare codes at each end.

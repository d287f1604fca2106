#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# whole.py : ramp, calibration, tones and AC at the code
# ----------------------------------------------------------------------------
import calibration
import lowpass_bench as bench
import measure


def run():
    corner = bench.Corner()
    figures, _ = calibration.calibrate(corner)
    code = figures["code"]

    ideal, cutoffs = bench.trim_search(corner)
    if code not in cutoffs:
        bench.run_ngspice(corner, bench.ac_deck(corner, [code], "AC at the calibrated code"), "ac_code")
        cutoffs[code] = bench.cutoff_of(corner, code)[0]
    fc = cutoffs[code]

    bench.figure("t_ready_us", figures["t_ready_us"])
    bench.figure("idd_idle_ua", figures["idd_idle_ua"])
    bench.figure("reject_db", figures["reject_db"])
    bench.figure("ca_first_start_mv", figures["ca_first_start_mv"])
    bench.figure("fc_khz", fc / 1e3)
    bench.figure("fc_err_pct", measure.error_pct(fc, bench.TARGET_HZ))
    bench.figure("code", code)
    bench.figure("code_ideal", ideal)
    bench.figure("code_distance", abs(code - ideal))
    bench.figure("code_spare_low", code)
    bench.figure("code_spare_high", bench.CODES - 1 - code)
    bench.figure("fc_untrimmed_khz", cutoffs[bench.TYPICAL_CODE] / 1e3)
    bench.figure("fc_code0_khz", cutoffs[0] / 1e3)
    bench.figure("fc_code31_khz", cutoffs[bench.CODES - 1] / 1e3)


if __name__ == "__main__":
    bench.main_guard(run)

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# frozen.py : 27 C calibration, cutoff over temperature
# ----------------------------------------------------------------------------
import calibration
import lowpass_bench as bench
import measure

CALIBRATION_TEMP = 27.0
TEMPS = (-40.0, 27.0, 105.0)


def run():
    corner = bench.Corner()
    corner.header = _at_temperature(corner, CALIBRATION_TEMP)
    figures, _ = calibration.calibrate(corner, tones=False)
    code = figures["code"]

    deck = bench.ac_deck(corner, [code], "AC over temperature at a frozen code", temps=TEMPS)
    bench.run_ngspice(corner, deck, "frozen_ac")
    cutoffs = [bench.cutoff_of(corner, code, temp)[0] for temp in TEMPS]

    bench.figure("code", code)
    for temp, fc in zip(TEMPS, cutoffs):
        bench.figure(f"fc_t{int(temp)}_khz".replace("-", "m"), fc / 1e3)
    bench.figure("fc_err_pct", measure.worst_error_pct(cutoffs, bench.TARGET_HZ))


def _at_temperature(corner, temp):
    """Copy of the corner header with its .temp line replaced."""
    original = open(corner.header).read().splitlines()
    lines = [f".temp {temp:g}" if line.startswith(".temp") else line for line in original]
    if lines == original and not any(line.startswith(".temp") for line in original):
        raise bench.BenchError("corner header has no .temp line")
    path = corner.folder / "header_calibration.spice"
    corner.folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return str(path)


if __name__ == "__main__":
    bench.main_guard(run)

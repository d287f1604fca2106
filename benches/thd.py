#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# thd.py : distortion of a 50 mV, 50 kHz tone at the trimmed code
# ----------------------------------------------------------------------------
import lowpass_bench as bench
import measure

TONE_HZ = 50e3
PEAK_V = 0.05
STOP_S = 70e-6
WINDOW_S = (30e-6, 70e-6)


def thd_deck(corner, code):
    deck = bench.ac_deck(corner, [code], "50 kHz distortion at the trimmed code")
    deck = deck.replace(f"vin in_src 0 dc {corner.vcm:g} ac 1",
                        f"vin in_src 0 sin({corner.vcm:g} {PEAK_V:g} {TONE_HZ:g})")
    control = "\n".join([
        ".control",
        f"tran 10n {STOP_S:g} 0 20n",
        "wrdata thd.txt v(out)",
        ".endc",
        ".end",
        "",
    ])
    return deck[:deck.index(".control")] + control


def run():
    corner = bench.Corner()
    code, _ = bench.trim_search(corner)
    bench.run_ngspice(corner, thd_deck(corner, code), "thd")
    table = measure.read_table(corner.folder / "thd.txt", ["out"])

    bench.figure("code", code)
    bench.figure("thd_dbc", measure.thd_dbc(table["scale"], table["out"], TONE_HZ, *WINDOW_S))


if __name__ == "__main__":
    bench.main_guard(run)

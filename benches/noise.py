#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py : output noise at the trimmed code
# ----------------------------------------------------------------------------
import lowpass_bench as bench
import measure

BAND_HZ = (100.0, 1e6)
LISTED = 6


def noise_deck(corner, code):
    deck = bench.ac_deck(corner, [code], "output noise at the trimmed code")
    control = "\n".join([
        ".control",
        f"noise v(out) vin dec 40 {BAND_HZ[0]:g} {BAND_HZ[1]:g} 1",
        "setplot noise1",
        "set filetype=ascii",
        "write noise_spectra.raw",
        ".endc",
        ".end",
        "",
    ])
    return deck[:deck.index(".control")] + control


def read_raw(path):
    """Vectors of an ASCII raw file, by name."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{path}: cannot read ({error.strerror})") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise measure.MeasureError(f"{path}: not an ASCII raw file") from error

    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        text = fields[-1].split(",")[0]
        try:
            numbers.append(float(text))
        except ValueError as error:
            raise measure.MeasureError(f"{path}: '{text}' is not a number") from error
    if len(numbers) % count or not numbers:
        raise measure.MeasureError(f"{path}: {len(numbers)} values for {count} vectors")
    table = [numbers[k::count] for k in range(count)]
    return dict(zip(names, table))


def contributions(vectors):
    """Integrated output noise of each device, largest first, in V rms."""
    frequency = vectors.get("frequency")
    if frequency is None:
        raise measure.MeasureError("noise spectra have no frequency vector")
    parts = {}
    for name, density in vectors.items():
        if name.startswith("onoise_") and name != "onoise_spectrum":
            parts[name[len("onoise_"):]] = measure.rms_noise(frequency, density, *BAND_HZ)
    if not parts:
        raise measure.MeasureError("no per-device noise spectra")
    return sorted(parts.items(), key=lambda item: -item[1])


def run():
    corner = bench.Corner()
    code, _ = bench.trim_search(corner)
    bench.run_ngspice(corner, noise_deck(corner, code), "noise")

    vectors = read_raw(corner.folder / "noise_spectra.raw")
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise measure.MeasureError("noise spectra lack the total or the frequency")
    total = measure.rms_noise(vectors["frequency"], vectors["onoise_spectrum"], *BAND_HZ)

    bench.figure("code", code)
    bench.figure("vn_out_uvrms", total * 1e6)
    parts = contributions(vectors)
    for rank, (name, value) in enumerate(parts[:LISTED], 1):
        print(f"noise part {rank}: {name} {value * 1e6:.2f} uVrms")


if __name__ == "__main__":
    bench.main_guard(run)

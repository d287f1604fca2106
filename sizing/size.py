#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# size.py : sweeps, fits and the geometric program
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import design  # noqa: E402
import fit  # noqa: E402
import gp  # noqa: E402
import models  # noqa: E402
import sweep  # noqa: E402
import table  # noqa: E402
import verify  # noqa: E402


def arguments():
    parser = argparse.ArgumentParser(description="size the biquad by geometric programming")
    parser.add_argument("--build", default="build/sizing", help="folder for sweeps and runs")
    parser.add_argument("--nmos-table", help="use this nmos sweep table instead of sweeping")
    parser.add_argument("--pmos-table", help="use this pmos sweep table instead of sweeping")
    parser.add_argument("--no-verify", action="store_true", help="skip the ngspice check")
    return parser.parse_args()


def print_fits(fitted):
    print("Model fits (rms error of log y)")
    print(f"  {'device':8s} {'region':13s} {'VSB V':>5s} " + " ".join(f"{q:>7s}" for q in models.QUANTITIES))
    for (kind, region, source_bulk), model in sorted(fitted.items()):
        print(f"  {kind:8s} {region:13s} {source_bulk:5.1f} "
              + " ".join(f"{model.errors[q]:7.3f}" for q in models.QUANTITIES))


def print_sizes(title, result, regions):
    values, current, figures, assumed, actual, steps = result
    print(f"\n{title}: supply {current:.3f} uA, pole proximity {actual:.1f} "
          f"(assumed {assumed:.1f}, {steps} programs)")
    print(f"  {'device':9s} {'model':13s} {'W um':>7s} {'L um':>7s} {'I uA':>7s} {'gm uS':>7s} {'gm/ID':>6s} {'VGS V':>6s}")
    for device, (kind, width, length, current_name, _) in design.DEVICES.items():
        entry = figures[device]
        print(f"  {device:9s} {regions[device]:13s} {values[width]:7.2f} {values[length]:7.2f} "
              f"{values[current_name]:7.3f} {entry['gm'] * 1e6:7.2f} {entry['efficiency']:6.1f} {entry['vgs']:6.3f}")
    print(f"  C1 {values['c1']:.2f} pF, C2 {values['c2']:.2f} pF")


def main():
    options = arguments()
    build = Path(options.build)
    try:
        paths = {"nmos": options.nmos_table, "pmos": options.pmos_table}
        if not all(paths.values()):
            swept = sweep.run(build)
            paths = {kind: paths[kind] or swept[kind] for kind in paths}
        tables = {kind: table.load(path) for kind, path in paths.items()}
        fitted = design.fit_models(tables, models.DeviceModel)
    except (table.TableError, fit.FitError, sweep.SweepError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 2

    print_fits(fitted)
    try:
        first, second, regions = design.size(fitted)
    except gp.ProgramError as error:
        print(f"size: {error}", file=sys.stderr)
        return 3
    print_sizes("Pass 1, every device saturated", first, {d: "saturation" for d in design.DEVICES})
    print_sizes("Pass 2, active gm/ID bounds refitted", second, regions)

    values, _, figures, *_ = second
    model = design.predicted(values, figures)
    print("\nModel against simulation (typical, biquad node x)")
    print(f"  {'figure':12s} {'target':>10s} {'model':>10s} {'simulated':>10s} {'error %':>8s}")
    targets = {"f0_khz": "500", "q": "0.707", "noise_uvrms": "<= 80", "current_ua": "min"}
    simulated = {}
    if not options.no_verify:
        try:
            simulated = verify.simulate(values, build)
        except (RuntimeError, OSError) as error:
            print(f"size: {error}", file=sys.stderr)
            return 4
    keys = {"f0_khz": "f0_khz", "q": "q", "noise_uvrms": "noise_uvrms", "current_ua": "supply_ua"}
    for name, target in targets.items():
        predicted = model[name]
        if name == "current_ua":
            predicted = 2 * values["i_tail"]
        measured = simulated.get(keys[name])
        if measured is None:
            print(f"  {name:12s} {target:>10s} {predicted:10.3f} {'not run':>10s}")
        else:
            error = (predicted - measured) / measured * 100
            print(f"  {name:12s} {target:>10s} {predicted:10.3f} {measured:10.3f} {error:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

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

FIGURES = [("f0_khz", "f0 (kHz)", "500"), ("q", "Q", "0.707"),
           ("noise_uvrms", "noise at x (uVrms)", f"<= {design.NOISE_MAX_V * 1e6:.0f}"),
           ("current_ua", "supply (uA)", "least")]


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


def print_sizes(title, result):
    values, figures, regions = result["values"], result["figures"], result["regions"]
    stretch = values["stretch"] - 1
    print(f"\n{title}: supply {2 * values['i_tail'] + values['i_follower']:.3f} uA, "
          f"pole proximity {result['actual']:.1f} (assumed {result['assumed']:.1f}, {result['steps']} programs)"
          + (f", limits stretched by {stretch * 100:.1f}%" if stretch > design.STRETCH_LEFT else ""))
    print(f"  {'device':9s} {'model':13s} {'W um':>7s} {'L um':>6s} {'I uA':>7s} {'gm uS':>7s} "
          f"{'gm/ID':>6s} {'share':>6s} {'VGS V':>6s}")
    for device, (kind, width, length, current, *_) in design.DEVICES.items():
        entry = figures[device]
        print(f"  {device:9s} {regions[device]:13s} {values[width]:7.2f} {values[length]:6.2f} "
              f"{values[current]:7.3f} {entry['gm'] * 1e6:7.2f} {entry['efficiency']:6.1f} "
              f"{entry['share']:6.2f} {entry['vgs']:6.3f}")
    model = result["predicted"]
    print(f"  node totals m {values['cm']:.3f} pF, x {values['cx']:.3f} pF; drawn C1 {model['c1_pf']:.3f} pF, "
          f"C2 {model['c2_pf']:.3f} pF; fm {model['fm_mhz']:.2f} MHz, "
          f"follower pole {model['follower_pole_mhz']:.2f} MHz")
    print(f"  active limits: {', '.join(result['active'])}")


def checked_design(values, layout, c1, c2):
    """Sizes, segments, currents, drawn capacitors and wire loads for the ngspice check."""
    sizes = {device: (values[width], values[length], *layout[device])
             for device, (_, width, length, *_) in design.DEVICES.items()}
    sizes["sink"] = (design.SINK_W_UM, design.SINK_L_UM, 1, 1)
    return {"sizes": sizes, "i_tail": values["i_tail"], "i_follower": values["i_follower"], "c1": c1, "c2": c2,
            "wires": {"d1": design.WIRE_D1_F, "m": design.WIRE_M_F, "x": design.WIRE_X_F,
                      "mx": design.WIRE_MX_F, "out": design.WIRE_OUT_F}}


def print_segments(title, checked):
    print(f"\n{title}")
    print(f"  {'device':9s} {'W um':>7s} {'L um':>6s} {'fingers':>14s} {'segments':>14s}")
    for device, (width, length, fingers, segments) in checked["sizes"].items():
        print(f"  {device:9s} {width:7.2f} {length:6.2f} {fingers:3d} x {width / fingers:5.2f} um "
              f"{segments:3d} x {length / segments:5.2f} um")
    print(f"  C1 {checked['c1']:.3f} pF, C2 {checked['c2']:.3f} pF drawn; "
          f"tail {checked['i_tail']:.3f} uA, follower {checked['i_follower']:.3f} uA")


def compare(title, model, checked, build, name, run):
    """Program against ngspice for one design; False when ngspice fails."""
    simulated = {}
    if run:
        try:
            simulated = verify.simulate(checked, build, name)
        except (RuntimeError, OSError) as error:
            print(f"size: {error}", file=sys.stderr)
            return False
    print(f"\n{title}")
    print(f"  {'figure':20s} {'target':>8s} {'program':>9s} {'ngspice':>9s} {'error %':>8s}")
    keys = {"f0_khz": "f0_khz", "q": "q", "noise_uvrms": "noise_uvrms", "current_ua": "supply_ua"}
    for key, label, target in FIGURES:
        value = model[key]
        measured = simulated.get(keys[key])
        if measured is None:
            print(f"  {label:20s} {target:>8s} {value:9.3f} {'not run':>9s}")
        else:
            print(f"  {label:20s} {target:>8s} {value:9.3f} {measured:9.3f} {(value - measured) / measured * 100:8.1f}")
    return True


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
        first, second, final = design.size(tables, models.DeviceModel, fitted)
    except (gp.ProgramError, fit.FitError, ValueError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 3
    print_sizes("Pass 1, every device saturated", first)
    print_sizes("Pass 2, active gm/ID bounds refitted", second)
    print_sizes(f"Pass 3, every device refitted at its own bias ({final['refits']} refits)", final)

    state = final["state"]
    model = final["predicted"]
    optimum = checked_design(final["values"], state["layout"], model["c1_pf"], model["c2_pf"])
    print_segments("Devices as segments of the kit's valid range", optimum)
    if not compare("Model against simulation (typical, 27 C, node x)", model, optimum, build, "verify",
                   not options.no_verify):
        return 4

    values, units = design.rounded(final)
    layout = state["layout"]
    grid = checked_design(values, layout, units["c1"] * design.CAP_UNIT_PF, units["c2"] * design.CAP_UNIT_PF)
    print_segments(f"Rounded to {design.GRID_UM} um and whole capacitor units "
                   f"(C1 {units['c1']}, C2 {units['c2']} units)", grid)
    rounded_model = design.predicted(state, values, design.device_figures(state["models"], values))
    if not compare("Rounded design against simulation (typical, 27 C, node x)", rounded_model, grid, build,
                   "verify_rounded", not options.no_verify):
        return 4
    return 0


if __name__ == "__main__":
    sys.exit(main())

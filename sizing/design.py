# ----------------------------------------------------------------------------
# design.py : the biquad's geometric program
# ----------------------------------------------------------------------------
"""Supply current of the two Gm cells and the follower, minimised under the
filter's constraints. Widths and lengths in um, currents in uA, capacitances
in pF. Corner shifts of VGS are taken from DC operating points of the kit."""

import math

import gp

BOLTZMANN = 1.380649e-23
TEMP_K = 300.15
SLOPE_N = 1.3
F0_HZ = 500e3
FM_MIN_HZ = 8e6
FOLLOWER_POLE_HZ = 6e6 * 1.25
LOAD_F = 2e-12
NOISE_MAX_V = 80e-6
VCM_V = 0.7
VDD_SLOW_V = 1.08
VDS_MIN_V = 4 * 0.0326 + 0.05
VGS_SHIFT_SLOW_V = 0.09
VGS_SHIFT_FAST_V = 0.12
PAIR_VGS_FAST_MIN_V = 0.18
TAIL_VGS_MIN_V = 0.30
TAIL_VDSAT_V = 0.10
MIRROR_AREA_UM2 = 60.0
PAIR_AREA_UM2 = 8.0
TAIL_AREA_UM2 = 36.0
EFFICIENCY_SHARE = 0.95
SATURATION_SHARE = 0.7
ACTIVE_SHARE = 0.98

# kind, width, length, current, source-bulk voltage of the fit
DEVICES = {"pair": ("nmos", "w_pair", "l_pair", "i_half", 0.4),
           "mirror": ("pmos", "w_mirror", "l_mirror", "i_half", 0.0),
           "tail": ("nmos", "w_tail", "l_tail", "i_tail", 0.0),
           "follower": ("nmos", "w_follower", "l_follower", "i_follower", 0.4)}


def fit_models(tables, make_model):
    """Every model a device can take: kind, region and source-bulk voltage."""
    fitted = {}
    for kind, _, _, _, source_bulk in DEVICES.values():
        for region in ("saturation", "subthreshold"):
            key = (kind, region, source_bulk)
            if key not in fitted:
                fitted[key] = make_model(kind, region, tables[kind], source_bulk)
    return fitted


def model_of(models, device, region):
    kind, _, _, _, source_bulk = DEVICES[device]
    return models[(kind, region, source_bulk)]


def program(models, regions, proximity):
    """Objective, inequalities and equalities for the given device regions
    and an assumed pole proximity g_m2 C1 / ((g_ds1 + g_ds5) C2)."""
    def term(device, name):
        _, width, length, current, _ = DEVICES[device]
        return model_of(models, device, regions[device]).monomial(name, width, current, length)

    gm_pair = term("pair", "gm")
    gm_mirror = term("mirror", "gm")
    gm_follower = term("follower", "gm")
    objective = gp.posynomial(gp.monomial(2.0, i_tail=1), gp.monomial(1.0, i_follower=1))

    constraints = [
        # mirror pole: gm_m / (2 cgg_m)
        gp.product(gp.scale(term("mirror", "cgg"), 2 * 2 * math.pi * FM_MIN_HZ), gp.power(gm_mirror, -1)),
        # follower pole with body effect
        gp.product(gp.monomial(2 * math.pi * FOLLOWER_POLE_HZ * LOAD_F / SLOPE_N), gp.power(gm_follower, -1)),
        # areas for matching
        gp.monomial(MIRROR_AREA_UM2, w_mirror=-1, l_mirror=-1),
        gp.monomial(PAIR_AREA_UM2, w_pair=-1, l_pair=-1),
        gp.monomial(TAIL_AREA_UM2, w_tail=-1, l_tail=-1),
        # pair dense enough at ff 105 C, tail in strong inversion
        gp.product(gp.monomial(PAIR_VGS_FAST_MIN_V + VGS_SHIFT_FAST_V), gp.power(term("pair", "vgs"), -1)),
        gp.product(gp.monomial(TAIL_VGS_MIN_V), gp.power(term("tail", "vgs"), -1)),
        # headroom at slow: pair output device and tail
        # The pair's VGS shift at slow cancels the mirror's in VDS1.
        gp.scale(term("mirror", "vgs"), 1 / (VDD_SLOW_V - VCM_V - VDS_MIN_V + PAIR_VGS_FAST_MIN_V + VGS_SHIFT_FAST_V)),
        gp.scale(term("pair", "vgs"), 1 / (VCM_V - VGS_SHIFT_SLOW_V - max(VDS_MIN_V, TAIL_VDSAT_V + 0.05))),
        gp.scale(term("follower", "vgs"), 1 / (VCM_V - VGS_SHIFT_SLOW_V - max(VDS_MIN_V, TAIL_VDSAT_V + 0.05))),
        # output noise, 4 n k T (1 + gm_m / gm_p) / (C1 (1 + 1 / proximity)) <= vmax^2
        gp.product(gp.monomial(4 * SLOPE_N * BOLTZMANN * TEMP_K / (1e-12 * (1 + 1 / proximity)) / NOISE_MAX_V ** 2, c1=-1),
                   gp.posynomial(gp.monomial(1.0), gp.product(gm_mirror, gp.power(gm_pair, -1)))),
    ]
    # gm/ID bound and fitted range of every device
    for device, (kind, width, length, current, _) in DEVICES.items():
        constraints += model_of(models, device, regions[device]).density_limits(width, current, length)
        bound = efficiency_bound(models, device, regions[device])
        constraints.append(gp.product(term(device, "gm"), gp.monomial(1e6 / bound, **{current: -1})))

    equalities = [
        # f0 = gm / (2 pi sqrt(C1 C2))
        gp.product(gp.monomial(2 * math.pi * F0_HZ * 1e-12, c1=0.5, c2=0.5), gp.power(gm_pair, -1)),
        gp.monomial(2.0, c2=1, c1=-1),
        gp.monomial(2.0, i_half=1, i_tail=-1),
    ]
    bounds = {"w_pair": (0.3, 100), "l_pair": (0.5, 20), "w_mirror": (0.3, 100),
              "l_mirror": (0.5, 30), "w_tail": (0.3, 50), "l_tail": (0.5, 30),
              "w_follower": (0.3, 200), "l_follower": (0.5, 20),
              "i_half": (0.01, 20), "i_tail": (0.02, 40), "i_follower": (0.05, 40),
              "c1": (6.0, 100.0), "c2": (3.0, 50.0)}
    return objective, constraints, equalities, bounds


def device_figures(models, regions, values):
    """gm, gds, cgg, vgs and gm/ID of every device at a solution."""
    figures = {}
    for device, (kind, width, length, current, _) in DEVICES.items():
        model = model_of(models, device, regions[device])
        args = (values[width], values[current] * 1e-6, values[length])
        entry = {name: model.evaluate(name, *args) for name in ("gm", "gds", "cgg", "vgs")}
        entry["efficiency"] = entry["gm"] / args[1]
        figures[device] = entry
    return figures


def proximity_of(figures, values):
    """g_m2 C1 / ((g_ds1 + g_ds5) C2): pair output device and mirror output device."""
    outputs = figures["pair"]["gds"] + figures["mirror"]["gds"]
    return figures["pair"]["gm"] * values["c1"] / (outputs * values["c2"])


def solve(models, regions):
    """Bisection on the pole proximity; each step is one program."""
    def solve_at(assumed):
        objective, constraints, equalities, bounds = program(models, regions, assumed)
        values, current = gp.solve(objective, constraints, equalities, bounds)
        figures = device_figures(models, regions, values)
        return (values, current, figures), proximity_of(figures, values)

    (values, current, figures), assumed, actual, steps = gp.bisect_ratio(solve_at, 1.0, 1e5)
    return values, current, figures, assumed, actual, steps


def efficiency_bound(models, device, region):
    """gm/ID bound: the top of the saturation fit, or near the peak in subthreshold."""
    share = models_share(region)
    return share * model_of(models, device, "subthreshold").efficiency_max


def models_share(region):
    return SATURATION_SHARE if region == "saturation" else EFFICIENCY_SHARE


def size(models):
    """Two passes: every device as saturated, then each device whose gm/ID
    bound is active refitted with the subthreshold model and the program
    solved again."""
    regions = {device: "saturation" for device in DEVICES}
    first = solve(models, regions)
    for device, entry in first[2].items():
        bound = efficiency_bound(models, device, "saturation")
        if entry["efficiency"] >= ACTIVE_SHARE * bound:
            regions[device] = "subthreshold"
    second = solve(models, regions)
    return first, second, regions


def predicted(values, figures):
    """Filter figures that the program predicts."""
    c1, c2 = values["c1"] * 1e-12, values["c2"] * 1e-12
    gm = figures["pair"]["gm"]
    outputs = figures["pair"]["gds"] + figures["mirror"]["gds"]
    f0 = gm / (2 * math.pi * math.sqrt(c1 * c2))
    quality = math.sqrt(gm * gm * c1 * c2) / (gm * c1 + outputs * c2)
    excess = 1 + figures["mirror"]["gm"] / gm
    noise = math.sqrt(4 * SLOPE_N * BOLTZMANN * TEMP_K * excess * gm / (gm * c1 + outputs * c2))
    return {"f0_khz": f0 / 1e3, "q": quality, "noise_uvrms": noise * 1e6,
            "current_ua": 2 * values["i_tail"] + values["i_follower"]}

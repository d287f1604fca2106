# ----------------------------------------------------------------------------
# design.py : the biquad's geometric program
# ----------------------------------------------------------------------------
"""Supply current of the two Gm cells and the follower, minimised under the
filter's constraints. Widths and lengths in um, currents in uA, node totals
in pF. Limits at the fast and slow corners use the corner sweeps, at the
currents that the calibration sets there."""

import math

import numpy as np

import gp
import response
from models import DRAIN_V

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
F0_HZ             = 500e3
Q_TARGET          = 1 / math.sqrt(2)
FM_MIN_HZ         = 8e6
FOLLOWER_POLE_HZ  = 6e6 * 1.25
LOAD_F            = 2e-12
NOISE_BAND_HZ     = (100.0, 1e6)
C1_MAX_PF         = 6.0

# Half of the specification's 250 uVrms at the output, the rest being left to
# the follower, the bias lines and the hot corner.
NOISE_MAX_V       = 125e-6

# ----------------------------------------------------------------------------
# Corners and headroom
# ----------------------------------------------------------------------------
VCM_V             = 0.7
VDD_SLOW_V        = 1.08
THERMAL_HOT_V     = 0.0326
THERMAL_COLD_V    = 0.0201
VDS_MIN_V         = 4 * THERMAL_HOT_V + 0.05
CAP_BCS           = 0.9
CAP_WCS           = 1.1

# The upper half of a two-half stack saturates about 20% above the VDSAT of
# one device of the same length (ngspice operating points, tt and ff 105 C).
STACK_VDSAT       = 1.2

# ----------------------------------------------------------------------------
# Matching
# ----------------------------------------------------------------------------
# mirror floor and tail sigma from the mismatch budget; the pair's three
# sigma offset is the replica bench's 5 mV case
MIRROR_AREA_UM2       = 60.0
NMOS_VT_MISMATCH      = 3.9e-3
NMOS_BETA_MISMATCH    = 0.005
PAIR_OFFSET_3SIGMA_V  = 5e-3
TAIL_MISMATCH         = 0.006

# ----------------------------------------------------------------------------
# Program control
# ----------------------------------------------------------------------------
AREA_WEIGHT           = 1e-4
SATURATION_SHARE      = 0.7
EFFICIENCY_SHARE      = 0.95
ACTIVE_SHARE          = 0.98
ACTIVE_LIMIT          = 0.999
STRETCH_PENALTY_UA    = 100.0
STRETCH_POWER         = 8
STRETCH_LEFT          = 1e-4

# ----------------------------------------------------------------------------
# Wiring, segments and drawing grid
# ----------------------------------------------------------------------------
# wiring from the extracted core (signoff sim ... core, tt): node totals,
# the part of them between m and x, and the follower's own estimate
WIRE_D1_F         = 28e-15
WIRE_M_F          = 159e-15
WIRE_X_F          = 145e-15
WIRE_MX_F         = 43.5e-15
WIRE_OUT_F        = 10e-15

FINGER_MAX_UM     = 10.0
SEGMENT_MAX_UM    = 10.0
SOURCE_DRAIN_UM   = (0.34, 0.38)
GRID_UM           = 0.5
AREA_LIMITED      = ("pair", "mirror", "tail")
CAP_UNIT_PF       = 11.21 ** 2 * 1.5e-3

# The sink is sized with the vbs line in cells/bias.spice, whose diode has
# the same 8 um length, so the program takes it as given.
SINK_W_UM         = 8.0
SINK_L_UM         = 8.0

# kind, width, length, current, source-bulk voltage of the band fits,
# finger multiple, least segments
# The mirror is drawn in A B B A groups, so its fingers come in fours, and
# the follower's in pairs around shared drains. The tail is drawn, and
# copied by the line diode, as two halves.
DEVICES = {"pair":     ("nmos", "w_pair",     "l_pair",     "i_half",     0.4, 1, 1),
           "mirror":   ("pmos", "w_mirror",   "l_mirror",   "i_half",     0.0, 4, 1),
           "tail":     ("nmos", "w_tail",     "l_tail",     "i_tail",     0.0, 1, 2),
           "follower": ("nmos", "w_follower", "l_follower", "i_follower", 0.4, 2, 1)}

BOUNDS = {"w_pair": (0.3, 100), "l_pair": (0.5, 10), "w_mirror": (0.3, 200), "l_mirror": (0.5, 10),
          "w_tail": (0.3, 100), "l_tail": (0.5, 10), "w_follower": (0.3, 200), "l_follower": (0.5, 10),
          "i_half": (0.01, 20), "i_tail": (0.02, 40), "i_follower": (0.05, 40),
          "i_fast": (0.01, 20), "i_slow": (0.01, 20),
          "cm": (1.0, C1_MAX_PF), "cx": (0.5, C1_MAX_PF), "stretch": (1.0, 100.0)}


# ----------------------------------------------------------------------------
# Device segments
# ----------------------------------------------------------------------------
def fingers(device, width):
    multiple = DEVICES[device][5]
    count = math.ceil(width / FINGER_MAX_UM - 1e-9)
    return max(multiple, multiple * math.ceil(count / multiple))


def segments(device, length):
    return max(DEVICES[device][6], math.ceil(length / SEGMENT_MAX_UM - 1e-9))


def drain_area(width, count):
    """Drain area (um2) that the kit's MOS subcircuit gives a device of
    width um in count fingers."""
    near, shared = SOURCE_DRAIN_UM
    finger = width / count
    if count % 2:
        return finger * (near + (count - 1) / 2 * shared)
    return finger * shared / 2 * count


def junction_share(count):
    """Drain junction of count fingers against one finger of the same width."""
    return drain_area(1.0, count) / drain_area(1.0, 1)


def layout_of(values):
    """Fingers and segments of every device at a solution."""
    return {device: (fingers(device, values[w]), segments(device, values[l]))
            for device, (_, w, l, *_rest) in DEVICES.items()}


# ----------------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------------
def fit_models(tables, make_model):
    """Every band model a device can take: kind, region and source-bulk voltage."""
    fitted = {}
    for kind, _, _, _, source_bulk, *_ in DEVICES.values():
        for region in ("saturation", "subthreshold"):
            key = (kind, region, source_bulk)
            if key not in fitted:
                fitted[key] = make_model(kind, region, tables[kind], source_bulk)
    return fitted


def band_models(fitted, regions):
    models = {}
    for device, (kind, _, _, _, source_bulk, *_) in DEVICES.items():
        models[device] = fitted[(kind, regions[device], source_bulk)]
    return models


def source_bulk_of(device, figures):
    """Source-bulk voltage at a solution: the pair and the follower sit a
    VGS below the common mode."""
    if device in ("pair", "follower"):
        return max(0.0, VCM_V - figures[device]["vgs"])
    return 0.0


def local_models(tables, make_model, values, figures):
    """Every device refitted around its own bias of the last solution."""
    models = {}
    for device, (kind, width, length, current, *_) in DEVICES.items():
        center = (values[current] * 1e-6 / values[width], values[length])
        models[device] = make_model(kind, "local", tables[kind], source_bulk_of(device, figures), center)
    return models


def efficiency_bound(models, fitted, device, region):
    """gm/ID bound: the top of the saturation fit, or near the peak below it."""
    kind, _, _, _, source_bulk, *_ = DEVICES[device]
    share = SATURATION_SHARE if region == "saturation" else EFFICIENCY_SHARE
    peak = fitted[(kind, "subthreshold", source_bulk)].efficiency_max
    if region == "local":
        peak = models[device].efficiency_max
    return share * peak


# ----------------------------------------------------------------------------
# Node capacitances
# ----------------------------------------------------------------------------
class Terms:
    """Monomials and posynomials of the devices for the program (SI units)."""

    def __init__(self, models, layout):
        self.models = models
        self.layout = layout

    def __call__(self, device, name, current=None, scale=1.0):
        """Quantity name of a device at its own current, or at scale times
        another current variable."""
        _, width, length, own, *_ = DEVICES[device]
        return self.models[device].monomial(name, width, current or own, length, current_unit=1e-6 * scale)

    def overlap(self, device):
        return gp.monomial(self.models[device].constants["cov"], **{DEVICES[device][1]: 1})

    def junction(self, device):
        width = DEVICES[device][1]
        share = junction_share(self.layout[device][0])
        return gp.monomial(self.models[device].constants["cj"] * share, **{width: 1})

    def mirror_node(self):
        """d1: both mirror gates with their source overlaps, M4's gate-drain
        overlap, the drains of M3 and M1, M1's gate-drain overlap, wiring."""
        return gp.posynomial(gp.scale(self("mirror", "cgg"), 2), gp.scale(self.overlap("mirror"), 3),
                             self.junction("mirror"), self.junction("pair"), self.overlap("pair"),
                             gp.monomial(WIRE_D1_F))

    def node_m(self):
        """m with the other nodes held: gm1's output drains and overlaps,
        gm2's M1 gate (cgate, its gate-source half in series with M2's),
        wiring."""
        return gp.posynomial(self("pair", "cgate"), gp.scale(self.overlap("pair"), 3), self.overlap("mirror"),
                             self.junction("pair"), self.junction("mirror"), gp.monomial(WIRE_M_F))

    def node_x(self):
        """x with the other nodes held: gm2's output, the M2 gates of both
        cells, the follower, wiring. gm2's M2 has its gate on its drain, and
        the follower's gate-source overlap is bootstrapped to about a quarter."""
        return gp.posynomial(gp.scale(self("pair", "cgate"), 2), gp.scale(self.overlap("pair"), 3),
                             self.overlap("mirror"), self.junction("pair"), self.junction("mirror"),
                             self("follower", "cgg"), gp.scale(self.overlap("follower"), 1.25),
                             gp.monomial(WIRE_X_F))

    def node_out(self, sink):
        """out: load, follower source, sink drain, wiring."""
        return gp.posynomial(gp.monomial(LOAD_F + WIRE_OUT_F + sink), self.overlap("follower"),
                             self.junction("follower"))


def sink_load(tables):
    """Sink drain junction and gate-drain overlap on out (F)."""
    rows = tables["nmos"]
    select = np.isclose(rows["vsb"], 0.0) & np.isclose(rows["vds"], DRAIN_V)
    per_width = (rows["cov"][select] + rows["cj"][select]) / rows["w_um"][select]
    return float(sorted(per_width)[len(per_width) // 2]) * SINK_W_UM


# ----------------------------------------------------------------------------
# Program
# ----------------------------------------------------------------------------
def pair_drain_room(state, term):
    """Room for the mirror's VSG at slow, VDD - VCM - VDS_MIN + VGS of the
    pair, as a monomial touching it at the last solution, or None before
    there is one."""
    if state.get("point") is None:
        return None
    room = gp.monomial(VDD_SLOW_V - VCM_V - VDS_MIN_V)
    return gp.condense(gp.posynomial(room, term("pair", "vgs_slow", "i_slow")), state["point"])


def program(state, proximity):
    """Objective, inequalities and equalities for the given models, layout,
    corrections and an assumed pole proximity g_m2 C1 / ((g_ds1 + g_ds5) C2)."""
    term = Terms(state["models"], state["layout"])
    gm_pair = term("pair", "gm")
    gm_mirror = term("mirror", "gm")
    node_m = gp.scale(term.node_m(), 1e12)
    node_x = gp.scale(term.node_x(), 1e12)
    white_low, white_band, flicker_low, flicker_band = state["shares"]

    area = gp.posynomial(gp.monomial(4.0, w_pair=1, l_pair=1), gp.monomial(4.0, w_mirror=1, l_mirror=1),
                         gp.monomial(2.0, w_tail=1, l_tail=1), gp.monomial(1.0, w_follower=1, l_follower=1))
    supply = gp.posynomial(gp.monomial(2.0, i_tail=1), gp.monomial(1.0, i_follower=1))
    objective = gp.posynomial(supply, gp.scale(area, AREA_WEIGHT))
    stretch = {}
    if state["stretch"]:
        objective += gp.monomial(STRETCH_PENALTY_UA, stretch=STRETCH_POWER)
        stretch = {"stretch": -1}

    # cell lag at f0 as an effective pole: lag = f0 / (2 fm)
    mirror_lag = gp.product(gp.posynomial(term.mirror_node(), term.overlap("mirror")),
                            gp.scale(gp.power(gm_mirror, -1), 0.5))
    pair_lag = gp.product(gp.posynomial(term("pair", "cdg"), term.overlap("pair")), gp.power(gm_pair, -1))
    lag = gp.scale(gp.posynomial(mirror_lag, pair_lag), 4 * math.pi * FM_MIN_HZ)

    # noise at x, white and flicker drain noise of both cells
    white = gp.posynomial(gp.scale(term("pair", "thermal"), 2), gp.scale(term("mirror", "thermal"), 2))
    flicker = gp.posynomial(gp.scale(term("pair", "flicker"), 2), gp.scale(term("mirror", "flicker"), 2))
    loss = 1 + 1 / proximity
    noise = gp.posynomial(
        gp.product(white, gp.product(gp.power(gm_pair, -1), gp.monomial(white_low / (4e-12 * loss), cm=-1))),
        gp.product(white, gp.product(gp.power(gm_pair, -1), gp.monomial(white_band / (4e-12 * loss), cx=-1))),
        gp.product(flicker, gp.scale(gp.power(gm_pair, -2), flicker_low)),
        gp.product(flicker, gp.product(gp.power(gm_pair, -2), gp.monomial(flicker_band, cm=1, cx=-1))))

    tail_efficiency = gp.product(term("tail", "gm"), gp.monomial(1e6, i_tail=-1))
    tail_area = gp.posynomial(gp.scale(gp.power(tail_efficiency, 2), NMOS_VT_MISMATCH ** 2),
                              gp.monomial(NMOS_BETA_MISMATCH ** 2))

    limits = {
        "fm": lag,
        # follower pole with body effect and its own junction
        "follower pole": gp.product(gp.scale(term.node_out(state["sink"]), 2 * math.pi * FOLLOWER_POLE_HZ),
                                    gp.power(term("follower", "gms"), -1)),
        # drawn capacitors at least half of their nodes
        "C1 drawn": gp.product(node_m, gp.monomial(2.0, cm=-1)),
        "C2 drawn": gp.product(node_x, gp.monomial(2.0, cx=-1)),
        # areas: mirror mismatch floor, pair offset, tail current match
        "mirror area": gp.monomial(MIRROR_AREA_UM2, w_mirror=-1, l_mirror=-1),
        "pair offset": gp.monomial(2 * (3 * NMOS_VT_MISMATCH / PAIR_OFFSET_3SIGMA_V) ** 2, w_pair=-1, l_pair=-1),
        "tail match": gp.product(gp.scale(tail_area, 1 / TAIL_MISMATCH ** 2), gp.monomial(1.0, w_tail=-1, l_tail=-1)),
        # at ff 105 C: the pair's output device and the mirror diode keep
        # VDS = VGS >= 4 U_T + 50 mV, the tail stays in moderate inversion
        "pair VGS fast": gp.product(gp.monomial(VDS_MIN_V), gp.power(term("pair", "vgs_fast", "i_fast"), -1)),
        "mirror VGS fast": gp.product(gp.monomial(VDS_MIN_V), gp.power(term("mirror", "vgs_fast", "i_fast"), -1)),
        "tail VGS fast": gp.product(gp.monomial(VDS_MIN_V), gp.power(term("tail", "vgs_fast", "i_fast", 2), -1)),
        # tail saturated below the pair's source at both corners, sink below the follower's
        "tail room fast": gp.scale(gp.posynomial(term("pair", "vgs_fast", "i_fast"),
                                                 gp.scale(term("tail", "vdsat_fast", "i_fast", 2), STACK_VDSAT),
                                                 gp.monomial(4 * THERMAL_HOT_V)), 1 / VCM_V),
        "tail room slow": gp.scale(gp.posynomial(term("pair", "vgs_slow", "i_slow"),
                                                 gp.scale(term("tail", "vdsat_slow", "i_slow", 2), STACK_VDSAT),
                                                 gp.monomial(4 * THERMAL_COLD_V)), 1 / VCM_V),
        "sink room slow": gp.scale(term("follower", "vgs_slow"), 1 / (VCM_V - VDS_MIN_V)),
        "noise": gp.scale(noise, 1 / NOISE_MAX_V ** 2),
    }
    # headroom at slow: pair input device, once there is a solution to hold it at
    room = pair_drain_room(state, term)
    if room is not None:
        limits["pair room slow"] = gp.product(term("mirror", "vgs_slow", "i_slow"), gp.power(room, -1))

    # gm/ID bound of every device
    for device, (kind, width, length, current, *_) in DEVICES.items():
        bound = state["bounds"][device]
        limits[f"{device} gm/ID"] = gp.product(term(device, "gm"), gp.monomial(1e6 / bound, **{current: -1}))
    limits = {name: gp.product(limit, gp.monomial(1.0, **stretch)) for name, limit in limits.items()}

    # fitted range of every device
    for device, (kind, width, length, current, *_) in DEVICES.items():
        ranges = state["models"][device].density_limits(width, current, length)
        for name, limit in zip(("density high", "density low", "length high", "length low"), ranges):
            limits[f"{device} {name}"] = limit

    equalities = [
        # f0 = gm / (2 pi sqrt(Cm Cx)), corrected to the full response
        gp.product(gp.monomial(2 * math.pi * F0_HZ * 1e-12 * state["f0_factor"], cm=0.5, cx=0.5),
                   gp.power(gm_pair, -1)),
        gp.monomial(1 / state["ratio"], cx=1, cm=-1),
        gp.monomial(2.0, i_half=1, i_tail=-1),
        # currents that the calibration sets at the corners, where gm / C is
        # held with the capacitors at bcs (fast) and wcs (slow)
        gp.product(term("pair", "gm_fast", "i_fast"), gp.scale(gp.power(gm_pair, -1), 1 / CAP_BCS)),
        gp.product(term("pair", "gm_slow", "i_slow"), gp.scale(gp.power(gm_pair, -1), 1 / CAP_WCS)),
    ]
    return objective, limits, equalities, BOUNDS


# ----------------------------------------------------------------------------
# Figures at a solution
# ----------------------------------------------------------------------------
def device_figures(models, values):
    """Small-signal figures, capacitances, noise and voltages of every device."""
    figures = {}
    for device, (kind, width, length, current, *_) in DEVICES.items():
        model = models[device]
        args = (values[width], values[current] * 1e-6, values[length])
        entry = {name: model.evaluate(name, *args) for name in model.fits}
        entry["efficiency"] = entry["gm"] / args[1]
        entry["share"] = entry["efficiency"] / model.efficiency_max
        entry["cov"] = model.constants["cov"] * values[width]
        entry["cj"] = model.constants["cj"] * values[width]
        figures[device] = entry
    return figures


def node_totals(state, values):
    """Capacitance (F) of d1, m, x and out at a solution."""
    term = Terms(state["models"], state["layout"])
    return {"d1": gp.value(term.mirror_node(), values), "m": gp.value(term.node_m(), values),
            "x": gp.value(term.node_x(), values), "out": gp.value(term.node_out(state["sink"]), values)}


def biquad_of(state, values, figures):
    """The small-signal biquad at a solution. Each pair's gate-source
    capacitances in series bridge its inputs, m to x in gm2 and in to x in
    gm1, and part of the wiring runs between m and x."""
    pair, mirror = figures["pair"], figures["mirror"]
    nodes = node_totals(state, values)
    cell = response.Cell(gm=pair["gm"], go=pair["gds"] + mirror["gds"], mirror_gm=mirror["gm"],
                         mirror_node_f=nodes["d1"], mirror_feed_f=mirror["cov"],
                         pair_lag_s=(pair["cdg"] + pair["cov"]) / pair["gm"],
                         thermal=2 * (pair["thermal"] + mirror["thermal"]),
                         flicker=2 * (pair["flicker"] + mirror["flicker"]))
    feed = pair["cgs"] / 2
    bridge = feed + WIRE_MX_F
    return response.Biquad(cell, values["cm"] * 1e-12 - bridge, values["cx"] * 1e-12 - bridge - feed,
                           bridge=bridge, feed=feed)


def proximity_of(figures, values):
    """g_m2 C1 / ((g_ds1 + g_ds5) C2): pair output device and mirror output device."""
    outputs = figures["pair"]["gds"] + figures["mirror"]["gds"]
    return figures["pair"]["gm"] * values["cm"] / (outputs * values["cx"])


def predicted(state, values, figures):
    """Filter figures that the program predicts, from the full small-signal response."""
    biquad = biquad_of(state, values, figures)
    f0, quality = biquad.f0_and_q()
    nodes = node_totals(state, values)
    follower = figures["follower"]
    return {"f0_khz": f0 / 1e3, "q": quality,
            "noise_uvrms": biquad.noise(*NOISE_BAND_HZ) * 1e6,
            "current_ua": 2 * values["i_tail"] + values["i_follower"],
            "fm_mhz": F0_HZ / (2 * biquad.cell.lag(F0_HZ)) / 1e6,
            "follower_pole_mhz": follower["gms"] / (2 * math.pi * nodes["out"]) / 1e6,
            "c1_pf": values["cm"] - nodes["m"] * 1e12, "c2_pf": values["cx"] - nodes["x"] * 1e12}


def rounded(result):
    """The solution on the drawing grid: finger widths and segment lengths
    to GRID_UM, never below the area of a device that matching sizes, and
    capacitors in whole array units. Currents and node totals follow.
    Returns the values and the drawn capacitors in units."""
    state, values = result["state"], dict(result["values"])
    for device, (_, width, length, *_rest) in DEVICES.items():
        count, parts = state["layout"][device]
        area = values[width] * values[length]
        segment = max(GRID_UM, round(values[length] / parts / GRID_UM) * GRID_UM)
        finger = max(GRID_UM, round(area / (segment * parts) / count / GRID_UM) * GRID_UM)
        if device in AREA_LIMITED and finger * count * segment * parts < area * (1 - 1e-3):
            finger += GRID_UM
        values[width], values[length] = finger * count, segment * parts
    model = predicted(state, result["values"], result["figures"])
    units = {name: round(model[f"{name}_pf"] / CAP_UNIT_PF) for name in ("c1", "c2")}
    term = Terms(state["models"], state["layout"])
    values["cm"] = units["c1"] * CAP_UNIT_PF + gp.value(term.node_m(), values) * 1e12
    values["cx"] = units["c2"] * CAP_UNIT_PF + gp.value(term.node_x(), values) * 1e12
    return values, units


# ----------------------------------------------------------------------------
# Solving
# ----------------------------------------------------------------------------
def solve(state):
    """Bisection on the pole proximity; each step is one program."""
    def solve_at(assumed):
        objective, limits, equalities, bounds = program(state, assumed)
        values, current = gp.solve(objective, list(limits.values()), equalities, bounds)
        figures = device_figures(state["models"], values)
        active = [name for name, limit in limits.items() if gp.value(limit, values) > ACTIVE_LIMIT]
        active += [f"{name} at its bound" for name, value in values.items() if name != "stretch"
                   and any(abs(value / bound - 1) < 1 - ACTIVE_LIMIT for bound in bounds[name])]
        return (values, current, figures, active), proximity_of(figures, values)

    (values, current, figures, active), assumed, actual, steps = gp.bisect_ratio(solve_at, 1.0, 1e5)
    return {"values": values, "current": current, "figures": figures, "active": active,
            "assumed": assumed, "actual": actual, "steps": steps}


def settle(state, limit=12, tolerance=1e-4):
    """Solve, then carry the full response's f0 and Q and the solution's
    fingers back into the program until they agree."""
    for _ in range(limit):
        held = state.get("point") is not None
        result = solve(state)
        values, figures = result["values"], result["figures"]
        state["point"] = values
        model = predicted(state, values, figures)
        layout = layout_of(values)
        f0_error = model["f0_khz"] * 1e3 / F0_HZ - 1
        q_error = model["q"] / Q_TARGET - 1
        state["f0_factor"] /= 1 + f0_error
        state["ratio"] /= (1 + q_error) ** 2
        moved = layout != state["layout"]
        state["layout"] = layout
        if held and abs(f0_error) < tolerance and abs(q_error) < tolerance and not moved:
            result["predicted"] = model
            return result
    raise gp.ProgramError(f"f0 and Q corrections did not settle within {limit} programs")


def new_state(models, fitted, regions, sink, layout=None, point=None, stretch=False):
    state = {"models": models, "regions": dict(regions), "sink": sink, "point": point, "stretch": stretch,
             "layout": layout or {device: (DEVICES[device][5], DEVICES[device][6]) for device in DEVICES},
             "f0_factor": 1.0, "ratio": Q_TARGET ** 2,
             "shares": response.band_shares(Q_TARGET, F0_HZ, *NOISE_BAND_HZ)}
    state["bounds"] = {device: efficiency_bound(models, fitted, device, regions[device]) for device in DEVICES}
    return state


def moved(old, new, tolerance):
    return any(abs(new[name] / old[name] - 1) > tolerance for name in old if name != "stretch")


def refit(tables, make_model, fitted, result, state, limit=15, tolerance=0.005):
    """Every device refitted around its own bias of the last solution and
    the program solved again, until the sizes hold still with nothing
    stretched."""
    local = {device: "local" for device in DEVICES}
    for step in range(1, limit + 1):
        models = local_models(tables, make_model, result["values"], result["figures"])
        state = new_state(models, fitted, local, state["sink"], state["layout"], state["point"], stretch=True)
        previous = result["values"]
        result = settle(state)
        result["regions"] = dict(local)
        result["refits"] = step
        if result["values"]["stretch"] < 1 + STRETCH_LEFT and not moved(previous, result["values"], tolerance):
            result["state"] = state
            return result
    raise gp.ProgramError(f"local refits did not settle within {limit} passes")


def size(tables, make_model, fitted):
    """Every device as saturated; then each device whose gm/ID bound is
    active refitted with the subthreshold model; then every device refitted
    around its own bias until the sizes hold still."""
    sink = sink_load(tables)
    regions = {device: "saturation" for device in DEVICES}
    # The band fits are coarse in moderate inversion. Where they admit no
    # design, every limit stretches by a common, heavily penalised factor;
    # the devices held at their stretched gm/ID bound in pass 1 are the ones
    # that pass 2 refits. Pass 3 ends only with nothing stretched.
    state = new_state(band_models(fitted, regions), fitted, regions, sink, stretch=True)
    first = settle(state)
    first["regions"] = dict(regions)

    stretch = first["values"]["stretch"]
    for device, entry in first["figures"].items():
        if entry["efficiency"] >= ACTIVE_SHARE * stretch * state["bounds"][device]:
            regions[device] = "subthreshold"
    state = new_state(band_models(fitted, regions), fitted, regions, sink, state["layout"], state["point"],
                      stretch=True)
    second = settle(state)
    second["regions"] = dict(regions)

    third = refit(tables, make_model, fitted, second, state)
    return first, second, third

# ============================================================================
# vgu.py  VGU pair, load and tail sizing study
# ============================================================================

import itertools
import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace

import numpy as np

from kabcellkit import spice
from kabcellkit.measure import linearity
from kabcellkit.measure.bandwidth import lowest as lowest_bandwidth
from kabcellkit.measure.bandwidth import peaking as response_peaking
from kabcellkit.sizing import mobility
from kabcellkit.sizing.sizes_file import read_sections

OUTPUT = spice.ROOT / "build" / "study" / "vgu.json"
FOLDER = spice.ROOT / "build" / "study" / "vgu"
SIZES  = spice.ROOT / "blocks" / "vga" / "sizes.toml"

DEVICE  = "sky130_fd_pr__nfet_01v8"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SCREEN  = ("tt", "ss_cold", "ff_hot")
WORKERS = 2

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
KIT_MIN_W       = 0.42          # um
KIT_MIN_L       = 0.15          # um
ERROR_DB        = 0.75
SPAN_DB         = 15.0
AIM_ERROR_DB    = 0.5
AIM_SPAN_DB     = 20.0
VCTRL_TOP_MAX   = 1.65          # V
WIDTH_MIN       = 0.4           # V of VCTRL
SLOPE_MAX       = 100.0         # dB/V
BANDWIDTH_GOAL  = 1e9           # Hz
BANDWIDTH_AIM   = 1.2e9         # Hz, goal plus room for layout capacitance
PEAKING_MAX     = 1.0           # dB
TAIL_RANGE_UA   = (300.0, 400.0)
VBL_RANGE       = (1.25, 1.30)
CM_RANGE        = (0.55, 0.70)
C_BAND          = (0.913, 1.021)
C_TOLERANCE     = 0.005

# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------
VDD             = 1.8
LOAD_F          = 200e-15
VCTRL_STEP      = 0.01
VCTRL_POINTS    = 181
FREQUENCY_START = 1e6
FREQUENCY_STOP  = 5e9
POINTS_PER_DEC  = 20
SPOT            = 1e7
MIRROR_W        = 32.0          # um, reference and output alike
MIRROR_L        = 0.5

# Every tail copies a PTAT voltage across a res_high_po of the corner, as the
# unit benches make it, so a tail follows the corner's resistor as well as
# its temperature (0.72 times typical at ss_cold, 1.40 at ss_lowrc_hot).
PTAT_V          = 2.0           # V at 300.15 K
PTAT_DEVICE     = "sky130_fd_pr__res_high_po_0p35"
PTAT_L          = 4.8           # um

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
PAIRS           = ((0.15, 1.0), (0.15, 1.25), (0.25, 1.5), (0.25, 1.75))   # (l, unit_w) um
FOLLOWER_WIDTHS = (3.5, 4.0, 5.0)
TAIL_UA         = 350.0
UNITS_PER_SIDE  = 4
FOLLOWER_L      = 0.15
SCREEN_VBL      = 1.25
SCREEN_RG       = 8000.0
GATE_RESISTORS  = (4000.0, 8000.0, 16000.0, 32000.0)
RG_CORNERS      = ("ss_hot", "ff_cold")
CONFIRM_MAX     = 3
RATIO_WIDTHS    = (-1.0, -0.75, -0.5, -0.25, 0.0, 0.25, 0.5)    # um about the chosen follower
RATIO_CORNERS   = ("ss_cold", "ss_hot", "ff_hot")
TAIL_TRIALS_UA  = (300.0, 400.0)
TAIL_CORNERS    = ("ss_cold", "ff_hot")
MIRROR_TRIALS   = ((64.0, 0.5), (32.0, 0.25))
MIRROR_CORNERS  = ("ss_cold", "ss_hot", "ff_hot")

# ----------------------------------------------------------------------------
# VBL from PTAT current into a resistor, at the temperature ends
# ----------------------------------------------------------------------------
VBL_CASES       = (("ss_cold", 0.97), ("ss_hot", 1.49))


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Sizes:
    unit_w: float
    l: float
    units_per_side: int
    dummies: int
    tail_ua: float
    follower_w: float
    follower_l: float
    c: float
    gate_resistor_ohm: float
    vbl: float

    @property
    def pair_w(self):
        return self.unit_w * self.units_per_side

    def name(self):
        return (f"p{self.unit_w:g}x{self.units_per_side}l{self.l:g}_f{self.follower_w:g}"
                f"l{self.follower_l:g}_t{self.tail_ua:g}_r{self.gate_resistor_ohm:g}_b{self.vbl:g}")


PAIR_KEYS = ("unit_w", "l", "units_per_side", "dummies")
LOAD_KEYS = ("tail_ua", "follower_w", "follower_l", "c", "gate_resistor_ohm", "vbl")


def load_ratio(pair_w, pair_l, follower_w, follower_l):
    """c = sqrt(K2/K1) of eq. (13) from drawn W/L."""
    return math.sqrt((follower_w / follower_l) / (pair_w / pair_l))


def make_sizes(unit_w, l, units_per_side, tail_ua, follower_w, follower_l,
               gate_resistor_ohm, vbl, dummies=1):
    c = load_ratio(unit_w * units_per_side, l, follower_w, follower_l)
    return Sizes(unit_w, l, units_per_side, dummies, tail_ua, follower_w, follower_l,
                 round(c, 3), gate_resistor_ohm, vbl)


def read_sizes(path=SIZES):
    sections = (("vgu_pair", PAIR_KEYS), ("vgu", LOAD_KEYS))
    return Sizes(**read_sections(path, sections, integers=("units_per_side", "dummies")))


def sizes_toml(sizes):
    units = {"unit_w": "um", "l": "um", "units_per_side": "ABBA/BAAB rows",
             "dummies": "per row end", "tail_ua": "uA, typical", "follower_w": "um",
             "follower_l": "um", "c": "sqrt(K2/K1)", "gate_resistor_ohm": "ohm", "vbl": "V"}
    lines = ["# " + "=" * 76,
             "# sizes.toml  Written by kabcellkit.sizing.vgu from the study's recommendation",
             "# " + "=" * 76]
    for section, keys in (("vgu_pair", PAIR_KEYS), ("vgu", LOAD_KEYS)):
        lines += ["", f"[{section}]"]
        for key in keys:
            value = getattr(sizes, key)
            text = f"{key:<18}= {value:g}" if isinstance(value, float) else f"{key:<18}= {value}"
            lines.append(f"{text:<30}# {units[key]}" if key in units else text)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Rules on the committed sizes
# ----------------------------------------------------------------------------

PREDICTED_KEYS = ("span_db", "vctrl_high", "slope_db_per_v")


def check_sizes(sizes, predicted):
    """Every broken constraint of the study, as text; empty when the sizes hold.

    predicted holds the eq. (12) to (19) figures at ss_cold.
    """
    failures = []
    if sizes.units_per_side < 2 or sizes.units_per_side % 2:
        failures.append(f"units per side {sizes.units_per_side} must be even and 2 or more")
    if sizes.dummies < 1:
        failures.append(f"dummies {sizes.dummies} must be 1 or more per row end")
    for name, value, least in (("unit_w", sizes.unit_w, KIT_MIN_W), ("l", sizes.l, KIT_MIN_L),
                               ("follower_w", sizes.follower_w, KIT_MIN_W),
                               ("follower_l", sizes.follower_l, KIT_MIN_L)):
        if value < least - 1e-9:
            failures.append(f"{name} {value} um is below the kit minimum of {least} um")

    if min(sizes.pair_w, sizes.l, sizes.follower_w, sizes.follower_l) > 0:
        ratio = load_ratio(sizes.pair_w, sizes.l, sizes.follower_w, sizes.follower_l)
        if abs(ratio - sizes.c) > C_TOLERANCE:
            failures.append(f"c {sizes.c} does not match the drawn ratio {ratio:.3f}")
    if not C_BAND[0] <= sizes.c <= C_BAND[1]:
        failures.append(f"c {sizes.c} lies outside the study band {C_BAND[0]} to {C_BAND[1]}")
    if not VBL_RANGE[0] <= sizes.vbl <= VBL_RANGE[1]:
        failures.append(f"VBL {sizes.vbl} V lies outside {VBL_RANGE[0]} to {VBL_RANGE[1]} V")
    if not TAIL_RANGE_UA[0] <= sizes.tail_ua <= TAIL_RANGE_UA[1]:
        failures.append(f"tail {sizes.tail_ua} uA lies outside {TAIL_RANGE_UA[0]:g} to {TAIL_RANGE_UA[1]:g} uA")
    if sizes.gate_resistor_ohm <= 0:
        failures.append(f"gate resistor {sizes.gate_resistor_ohm} ohm must be positive")

    missing = [key for key in PREDICTED_KEYS if not _finite(predicted.get(key))]
    if missing:
        raise ValueError(f"the prediction lacks {', '.join(missing)}")
    if predicted["vctrl_high"] > VCTRL_TOP_MAX:
        failures.append(f"predicted window top {predicted['vctrl_high']:.2f} V at ss_cold "
                        f"is above {VCTRL_TOP_MAX} V")
    if -predicted["slope_db_per_v"] > SLOPE_MAX:
        failures.append(f"predicted slope {-predicted['slope_db_per_v']:.1f} dB/V is above {SLOPE_MAX:g} dB/V")
    if predicted["span_db"] < SPAN_DB:
        failures.append(f"predicted span {predicted['span_db']:.1f} dB within {ERROR_DB} dB "
                        f"is below {SPAN_DB:g} dB")
    return failures


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

REFERENCE_DECK = """\
PTAT reference current of the unit benches
{header}
bptat ptat 0 v = {volts} * (temper + 273.15) / 300.15
xr ptat sense 0 {device} l={length}
vsense sense 0 0
.control
op
let reference_ua = 1e6 * i(vsense)
print reference_ua
.endc
.end
"""

_references = {}


def reference_ua(corner):
    """PTAT reference current at a corner, simulated once per corner and kept."""
    if corner not in spice.corners():
        raise ValueError(f"corner {corner} is not defined")
    if corner not in _references:
        deck = REFERENCE_DECK.format(header=spice.corner_header(corner).strip(), volts=PTAT_V,
                                     device=PTAT_DEVICE, length=PTAT_L)
        log = spice.run(deck, FOLDER / "reference" / corner, "reference")
        _references[corner] = spice.figures(log, ["reference_ua"])["reference_ua"]
    return _references[corner]


def tail_factor(corner):
    """Tail current at a corner over the typical one."""
    return reference_ua(corner) / reference_ua("tt")


def side_current(sizes, corner):
    return sizes.tail_ua * 1e-6 * tail_factor(corner) / 2


# ----------------------------------------------------------------------------
# Unit testbench
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    sizes: Sizes
    vbl: float
    mirror: tuple = (MIRROR_W, MIRROR_L)


def unit(sizes, vbl=None, mirror=(MIRROR_W, MIRROR_L)):
    return Unit(sizes, sizes.vbl if vbl is None else vbl, tuple(mirror))


def _unit_lines(item, number, corner):
    sizes, tag = item.sizes, f"_{number}"
    pair = [f"xm{side}{index}{tag} {drain}{tag} {gate} tail{tag} 0 {DEVICE} "
            f"w={sizes.unit_w:g} l={sizes.l:g} nf=1"
            for side, gate, drain in (("a", "inp", "outn"), ("b", "inn", "outp"))
            for index in range(1, sizes.units_per_side + 1)]
    mirror = f"{DEVICE} w={item.mirror[0]:g} l={item.mirror[1]:g} nf=1"
    follower = f"{DEVICE} w={sizes.follower_w:g} l={sizes.follower_l:g} nf=1"
    return "\n".join([
        f"* unit {number}",
        *pair,
        f"iref{tag} vdd bias{tag} {2 * side_current(sizes, corner):.6e}",
        f"xmr{tag} bias{tag} bias{tag} 0 0 {mirror}",
        f"xmt{tag} sense{tag} bias{tag} 0 0 {mirror}",
        f"vsense{tag} tail{tag} sense{tag} 0",
        f"vbl{tag} bl{tag} 0 {item.vbl:g}",
        f"xfn{tag} vdd gn{tag} outn{tag} 0 {follower}",
        f"xfp{tag} vdd gp{tag} outp{tag} 0 {follower}",
        f"rgn{tag} bl{tag} gn{tag} {sizes.gate_resistor_ohm:g}",
        f"rgp{tag} bl{tag} gp{tag} {sizes.gate_resistor_ohm:g}",
        f"cln{tag} outn{tag} 0 {LOAD_F:g}",
        f"clp{tag} outp{tag} 0 {LOAD_F:g}",
    ])


def unit_deck(units, corner):
    """Independent units on one VCTRL, so one ngspice process serves them all."""
    controls = " ".join(f"{VCTRL_STEP * step:.2f}" for step in range(VCTRL_POINTS))
    bias = " ".join(f"v(outp_{number}) v(outn_{number}) v(tail_{number}) i(vsense_{number})"
                    for number in range(len(units)))
    gain = " ".join(f"db(v(outp_{number}) - v(outn_{number}))" for number in range(len(units)))
    blocks = "\n\n".join(_unit_lines(item, number, corner) for number, item in enumerate(units))
    return f"""\
VGU units with ideal tail references and gate resistors
{spice.corner_header(corner).strip()}

* supply and control
vdd vdd 0 {VDD}
vc vc 0 0
vip inp vc dc 0 ac 0.5
vin inn vc dc 0 ac -0.5

{blocks}

.control
set wr_singlescale
dc vc 0 {VDD} {VCTRL_STEP}
wrdata bias.txt {bias}
foreach value {controls}
  alter vc dc = $value
  ac dec {POINTS_PER_DEC} {FREQUENCY_START:g} {FREQUENCY_STOP:g}
  wrdata gain.txt {gain}
  set appendwrite
end
.endc
.end
"""


@dataclass
class Sweep:
    control: np.ndarray
    frequency: np.ndarray
    gain_db: np.ndarray          # VCTRL by frequency
    output_cm: np.ndarray
    tail_v: np.ndarray
    tail_a: np.ndarray

    def spot_db(self):
        return np.array([spot_gain(self.frequency, row) for row in self.gain_db])


def control_grid():
    return np.round(np.arange(VCTRL_POINTS) * VCTRL_STEP, 6)


def spot_gain(frequency, gain_db):
    return float(np.interp(math.log10(SPOT), np.log10(frequency), gain_db))


def read_sweeps(folder, count=1):
    control = control_grid()
    bias = spice.read_table(folder / "bias.txt", 1 + 4 * count)
    if bias.shape[0] != VCTRL_POINTS or np.abs(bias[:, 0] - control).max() > 1e-6:
        raise spice.SimulationError(f"{folder / 'bias.txt'} does not hold the VCTRL grid")

    # ngspice spreads the points evenly in log f between the two ends, so
    # 10 MHz falls between two of them.
    table = spice.read_table(folder / "gain.txt", 1 + count)
    if table.shape[0] % VCTRL_POINTS:
        raise spice.SimulationError(f"{folder / 'gain.txt'} holds {table.shape[0]} points, "
                                    f"not {VCTRL_POINTS} equal sweeps")
    repeated = table[:, 0].reshape(VCTRL_POINTS, -1)
    frequency = repeated[0]
    if (np.abs(repeated / frequency - 1).max() > 1e-9 or (np.diff(frequency) <= 0).any()
            or abs(frequency[0] / FREQUENCY_START - 1) > 1e-9
            or abs(frequency[-1] / FREQUENCY_STOP - 1) > 1e-9):
        raise spice.SimulationError(f"{folder / 'gain.txt'} is off the frequency grid")

    sweeps = []
    for number in range(count):
        gain = table[:, 1 + number].reshape(VCTRL_POINTS, -1)
        outp, outn, tail, current = (bias[:, 1 + 4 * number + column] for column in range(4))
        sweeps.append(Sweep(control, frequency, gain, (outp + outn) / 2, tail, current))
    return sweeps


def simulate(units, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("bias.txt", "gain.txt"):
        (folder / stale).unlink(missing_ok=True)
    spice.run(unit_deck(units, corner), folder, "units")
    return read_sweeps(folder, len(units))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _or_nan(function, *arguments):
    try:
        return function(*arguments)
    except ValueError:
        return math.nan


def window_figures(control, spot, frequency, gain_db):
    window = linearity.falling_window(control, spot, ERROR_DB)
    inside = (control >= window.vctrl_low - 1e-9) & (control <= window.vctrl_high + 1e-9)
    aim = _or_nan(linearity.falling_window, control, spot, AIM_ERROR_DB)
    return {
        "span_db": window.span_db,
        "vctrl_low": window.vctrl_low,
        "vctrl_high": window.vctrl_high,
        "slope_db_per_v": window.slope_db_per_v,
        "error_db": window.error_db,
        "gain_max_db": window.gain_max_db,
        "span_aim_db": aim.span_db if isinstance(aim, linearity.Window) else math.nan,
        "error_15_db": _or_nan(linearity.error_over_span, control, spot, SPAN_DB),
        "error_20_db": _or_nan(linearity.error_over_span, control, spot, AIM_SPAN_DB),
        "bw_min_hz": lowest_bandwidth(frequency, gain_db, inside, SPOT),
        "peaking_db": max(response_peaking(frequency, row, SPOT) for row in gain_db[inside]),
    }, inside


def figures(sweep):
    """Window figures of a simulated sweep; no falling window gives NaN figures."""
    try:
        result, inside = window_figures(sweep.control, sweep.spot_db(), sweep.frequency, sweep.gain_db)
    except ValueError:
        result = {key: math.nan for key in FIGURE_KEYS}
        inside = np.ones(sweep.control.size, dtype=bool)
    result["output_cm"] = float(np.mean(sweep.output_cm[inside]))
    result["tail_v_low"] = float(sweep.tail_v[inside][0])
    result["tail_ua_low"] = float(sweep.tail_a[inside][0] * 1e6)
    result["tail_ua_high"] = float(sweep.tail_a[inside][-1] * 1e6)
    return result


FIGURE_KEYS = ("span_db", "vctrl_low", "vctrl_high", "slope_db_per_v", "error_db", "gain_max_db",
               "span_aim_db", "error_15_db", "error_20_db", "bw_min_hz", "peaking_db")


def misses(result):
    """Constraints of one corner that a result breaks, as short text."""
    if not _finite(result.get("span_db")):
        return ["no falling window"]
    found = []
    if result["span_db"] < SPAN_DB:
        found.append(f"span {result['span_db']:.1f} dB")
    if result["vctrl_high"] > VCTRL_TOP_MAX + 1e-9:
        found.append(f"top {result['vctrl_high']:.2f} V")
    if result["vctrl_high"] - result["vctrl_low"] < WIDTH_MIN - 1e-9:
        found.append(f"width {result['vctrl_high'] - result['vctrl_low']:.2f} V")
    if -result["slope_db_per_v"] > SLOPE_MAX:
        found.append(f"slope {-result['slope_db_per_v']:.0f} dB/V")
    if result["bw_min_hz"] < BANDWIDTH_GOAL:
        found.append(f"bandwidth {result['bw_min_hz'] / 1e9:.2f} GHz")
    return found


# ----------------------------------------------------------------------------
# Device fits at a corner
# ----------------------------------------------------------------------------

def fit_devices(sizes, corner, folder, vbl=None):
    """Eq. (14) fit of one pair unit and the follower's bias point at a corner."""
    vbl = sizes.vbl if vbl is None else vbl
    follower = f"@m.xf.m{DEVICE}"
    extra = "\n".join([
        f"vdd vdd 0 {VDD}",
        f"xf vdd gate out 0 {DEVICE} w={sizes.follower_w:g} l={sizes.follower_l:g} nf=1",
        f"vgate gate 0 {vbl:g}",
        f"iload out 0 {side_current(sizes, corner):.6e}",
    ])
    # the follower's names carry a prefix so that they leave the pair's vth alone
    probes = {"load_output_cm": "v(out)", "load_gm": f"{follower}[gm]", "load_gmb": f"{follower}[gmbs]",
              "load_gds": f"{follower}[gds]", "load_cgs": f"{follower}[cgs]", "load_vth": f"{follower}[vth]"}
    fitted = mobility.study(sizes.l, folder, width=sizes.unit_w, corner=corner,
                            extra=extra, probes=probes)
    load = {name.removeprefix("load_"): value for name, value in fitted["probes"].items()}
    load.update(vbl=vbl, cgs=abs(load["cgs"]))
    keys = ("vth", "theta", "alpha", "rms", "theta_square", "alpha_square", "rms_square")
    return {**{key: fitted[key] for key in keys}, "k_unit": fitted["k"], "load": load}


def mobility_check(folder):
    """Own fit of the mobility study's device at tt against mobility.json."""
    record = mobility.load()[min(mobility.LENGTHS)]
    probe = make_sizes(mobility.WIDTH, min(mobility.LENGTHS), UNITS_PER_SIDE, TAIL_UA, 4.0,
                       FOLLOWER_L, SCREEN_RG, SCREEN_VBL)
    own = fit_devices(probe, mobility.CORNER, folder)
    keys = ("vth", "theta", "alpha", "rms", "theta_square", "alpha_square", "rms_square")
    return {"length": probe.l, "width": probe.unit_w,
            "mobility": {key: record[key] for key in keys} | {"k": record["k"]},
            "own": {key: own[key] for key in keys} | {"k": own["k_unit"]}}


# ----------------------------------------------------------------------------
# Prediction from eqs. (12) to (19)
# ----------------------------------------------------------------------------

def pair_small_signal(vctrl, output_cm, current, vth, k, theta, alpha, square=False):
    """VDS, VOV, gm and gds of one side by eqs. (14) to (18).

    With square set, eq. (14) keeps the -VDS^2/2 term of eq. (1), so gds
    falls to zero at the triode edge and the side saturates below it.
    """
    headroom = np.asarray(vctrl, dtype=float) - vth - output_cm
    ratio = current / (alpha * k)
    if not square:
        root = np.sqrt((headroom + theta * ratio) ** 2 + 4 * ratio)
        vds = (-headroom + theta * ratio + root) / 2
        vov = (headroom + theta * ratio + root) / 2
        return vds, vov, alpha * k * vds / (1 + theta * vov) ** 2, alpha * k * vov / (1 + theta * vov)

    triode_vov = theta * ratio + np.sqrt(headroom ** 2 + (theta * ratio) ** 2 + 2 * ratio)
    saturated_vov = theta * ratio + np.sqrt((theta * ratio) ** 2 + 2 * ratio)
    triode = headroom >= 0
    vov = np.where(triode, triode_vov, saturated_vov)
    vds = np.where(triode, triode_vov - headroom, saturated_vov)
    gm = alpha * k * vds * (1 + theta * vds / 2) / (1 + theta * vov) ** 2
    gds = np.where(triode, alpha * k * (vov - vds) / (1 + theta * vov), 0.0)
    return vds, vov, gm, gds


def load_admittance(frequency, load, gate_resistor):
    """Follower admittance of eq. (20), with gmb beside gm and gds across it."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (load["gm"] + load["gmb"] + s * load["cgs"]) / (1 + s * gate_resistor * load["cgs"]) + load["gds"]


def predict(sizes, devices, corner, square=False):
    load = devices["load"]
    suffix = "_square" if square else ""
    theta, alpha = devices["theta" + suffix], devices["alpha" + suffix]
    k = devices["k_unit"] * sizes.units_per_side
    control = control_grid()
    onset = devices["vth"] + load["output_cm"]

    # Printed eq. (14) has no saturation, so its curve starts at the triode edge.
    if not square:
        control = control[control >= onset - 1e-9]
        if control.size < linearity.MIN_POINTS:
            raise ValueError(f"the pair does not reach the triode region below {VDD} V at {corner}")

    frequency = FREQUENCY_START * (FREQUENCY_STOP / FREQUENCY_START) ** np.linspace(0, 1, 401)
    _, _, gm, gds = pair_small_signal(control, load["output_cm"], side_current(sizes, corner),
                                      devices["vth"], k, theta, alpha, square)
    admittance = (gds[:, None] + load_admittance(frequency, load, sizes.gate_resistor_ohm)[None, :]
                  + 2j * np.pi * frequency[None, :] * LOAD_F)
    gain_db = 20 * np.log10(np.abs(gm[:, None] / admittance))
    spot = np.array([spot_gain(frequency, row) for row in gain_db])
    result, _ = window_figures(control, spot, frequency, gain_db)
    result["output_cm"] = load["output_cm"]
    result["onset_v"] = onset
    return result


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def parallel(tasks):
    """Calls each task, two at a time, each task running one ngspice process."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda task: task(), tasks))


def record(item, corner, figures_):
    return {"corner": corner, "vbl": item.vbl, "tail_ua": item.sizes.tail_ua,
            "tail_factor": tail_factor(corner), "mirror": list(item.mirror),
            "c": item.sizes.c, "follower_w": item.sizes.follower_w,
            "gate_resistor_ohm": item.sizes.gate_resistor_ohm, "simulated": figures_}


def run_units(batches):
    """Simulates (name, corner, units) batches and returns records per batch."""
    def task(name, corner, units):
        return lambda: [record(item, corner, figures(sweep))
                        for item, sweep in zip(units, simulate(units, corner, FOLDER / name / corner))]
    return parallel([task(*batch) for batch in batches])


def predicted(sizes, corner, vbl, folder):
    devices = fit_devices(sizes, corner, folder, vbl)
    result = {"devices": devices}
    for key, square in (("predicted", False), ("predicted_square", True)):
        try:
            result[key] = predict(replace(sizes, vbl=vbl), devices, corner, square)
        except ValueError as error:
            result[key] = {"error": str(error)}
    return result


def run_predictions(jobs):
    """Fits and predicts (name, sizes, corner, vbl) jobs."""
    def task(name, sizes, corner, vbl):
        return lambda: predicted(sizes, corner, vbl, FOLDER / name / f"devices_{corner}_{vbl:g}")
    return parallel([task(*job) for job in jobs])


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def candidates():
    found = []
    for (length, unit_w), follower_w in itertools.product(PAIRS, FOLLOWER_WIDTHS):
        found.append(make_sizes(unit_w, length, UNITS_PER_SIDE, TAIL_UA, follower_w, FOLLOWER_L,
                                SCREEN_RG, SCREEN_VBL))
    return found


def worst(records, key, sign=1.0):
    values = [sign * entry["simulated"][key] for entry in records]
    return sign * max(values) if not any(math.isnan(value) for value in values) else math.nan


def margin(records):
    """Smaller of the VCTRL margins on the window top and on its width."""
    top = VCTRL_TOP_MAX - worst(records, "vctrl_high")
    width = min(entry["simulated"]["vctrl_high"] - entry["simulated"]["vctrl_low"]
                for entry in records) - WIDTH_MIN
    return min(top, width)


def rank_key(records):
    # Candidates that reach the aim come first, then the widest VCTRL margin,
    # then the least error over 20 dB.
    error_20 = worst(records, "error_20_db")
    aim = math.isfinite(error_20) and error_20 <= AIM_ERROR_DB
    return (not aim, -round(margin(records), 3), error_20 if math.isfinite(error_20) else math.inf)


def corner_misses(records):
    return [f"{entry['corner']}: {text}" for entry in records for text in misses(entry["simulated"])]


def choose_gate_resistor(sizes):
    """Smallest gate resistor that keeps the bandwidth aim and 1 dB of peaking."""
    units = [unit(replace(sizes, gate_resistor_ohm=value)) for value in GATE_RESISTORS]
    results = run_units([(f"{sizes.name()}/gate_resistor", corner, units) for corner in RG_CORNERS])
    table = []
    for index, value in enumerate(GATE_RESISTORS):
        group = [result[index] for result in results]
        table.append({"gate_resistor_ohm": value, "bw_min_hz": worst(group, "bw_min_hz", -1.0),
                      "peaking_db": worst(group, "peaking_db")})
    flat = [row for row in table if row["peaking_db"] <= PEAKING_MAX]
    enough = [row for row in flat if row["bw_min_hz"] >= BANDWIDTH_AIM]
    if enough:
        chosen = enough[0]
    elif flat:
        chosen = max(flat, key=lambda row: row["bw_min_hz"])
    else:
        chosen = table[0]
    return chosen["gate_resistor_ohm"], table


def confirm(sizes):
    """Every corner of one size, simulated and predicted."""
    name = sizes.name()
    results = run_units([(name, corner, [unit(sizes)]) for corner in CORNERS])
    predictions = run_predictions([(name, sizes, corner, sizes.vbl) for corner in CORNERS])
    return [{**result[0], **prediction} for result, prediction in zip(results, predictions)]


def extras(sizes):
    """Follower scan, tail and mirror trials and the VBL case, one deck per corner."""
    by_corner = {}

    def add(corner, kind, item):
        by_corner.setdefault(corner, []).append((kind, item))

    for step in RATIO_WIDTHS:
        width = sizes.follower_w + step
        variant = replace(sizes, follower_w=width,
                          c=round(load_ratio(sizes.pair_w, sizes.l, width, sizes.follower_l), 3))
        for corner in RATIO_CORNERS:
            add(corner, "ratio", unit(variant))
    for tail in TAIL_TRIALS_UA:
        for corner in TAIL_CORNERS:
            add(corner, "trial", unit(replace(sizes, tail_ua=tail)))
    for mirror in MIRROR_TRIALS:
        for corner in MIRROR_CORNERS:
            add(corner, "trial", unit(sizes, mirror=mirror))
    for corner, vbl in VBL_CASES:
        add(corner, "vbl", unit(sizes, vbl=vbl))

    corners = list(by_corner)
    results = run_units([(f"{sizes.name()}/extras", corner, [item for _, item in by_corner[corner]])
                         for corner in corners])
    found = {"ratio": [], "trial": [], "vbl": []}
    for corner, result in zip(corners, results):
        for (kind, _), entry in zip(by_corner[corner], result):
            found[kind].append(entry)

    predictions = run_predictions([(sizes.name(), sizes, corner, vbl) for corner, vbl in VBL_CASES])
    cases = {entry["corner"]: entry for entry in found["vbl"]}
    found["vbl"] = [{**cases[corner], **prediction}
                    for (corner, _), prediction in zip(VBL_CASES, predictions)]
    return found


def ratio_rows(records):
    rows = []
    for c in sorted({entry["c"] for entry in records}):
        group = sorted((entry for entry in records if entry["c"] == c),
                       key=lambda entry: RATIO_CORNERS.index(entry["corner"]))
        rows.append({"c": c, "follower_w": group[0]["follower_w"], "records": group,
                     "misses": corner_misses(group)})
    return rows


def ratio_band(rows, sizes):
    """Least and greatest c of the passing run of the scan that holds the chosen c."""
    ordered = sorted(rows, key=lambda row: row["c"])
    index = next(number for number, row in enumerate(ordered) if abs(row["c"] - sizes.c) < 1e-9)
    if ordered[index]["misses"]:
        return None
    low = high = index
    while low > 0 and not ordered[low - 1]["misses"]:
        low -= 1
    while high < len(ordered) - 1 and not ordered[high + 1]["misses"]:
        high += 1
    return ordered[low]["c"], ordered[high]["c"]


def widen_for_bandwidth(sizes, rows):
    """Smallest follower width of the ratio scan, from the chosen one up, that
    passes and holds the bandwidth aim at the scan's corners; None if none does."""
    for row in sorted(rows, key=lambda row: row["follower_w"]):
        if row["follower_w"] < sizes.follower_w - 1e-9 or row["misses"]:
            continue
        if worst(row["records"], "bw_min_hz", -1.0) >= BANDWIDTH_AIM:
            return row["follower_w"]
    return None


def study():
    sizes_list = candidates()
    results = run_units([("screen", corner, [unit(sizes) for sizes in sizes_list]) for corner in SCREEN])
    screened = []
    for index, sizes in enumerate(sizes_list):
        group = [result[index] for result in results]
        found = corner_misses(group)
        screened.append({"sizes": sizes, "records": group, "misses": found,
                         "margin_v": margin(group) if not found else math.nan})
    passing = sorted((entry for entry in screened if not entry["misses"]),
                     key=lambda entry: rank_key(entry["records"]))

    # Confirm in rank order at every corner, each with its own gate resistor.
    tried = []
    for entry in passing[:CONFIRM_MAX]:
        resistor, table = choose_gate_resistor(entry["sizes"])
        sizes = replace(entry["sizes"], gate_resistor_ohm=resistor)
        corners = confirm(sizes)
        tried.append({"sizes": sizes, "gate_resistors": table, "corners": corners,
                      "misses": corner_misses(corners)})
        if not tried[-1]["misses"]:
            break

    confirmed = [entry for entry in tried if not entry["misses"]]
    final = confirmed[0] if confirmed else (tried[0] if tried else None)
    result = {"mobility_check": mobility_check(FOLDER / "mobility_check"), "screened": screened,
              "tried": tried, "final": final, "confirmed": bool(confirmed),
              "chosen": final["sizes"] if final else None}
    if final is None:
        return result

    # The screen's widths are coarse, so the ratio scan about the chosen size
    # may hold a wider follower that meets the bandwidth aim, which leaves
    # room for the layout's capacitance. That size is confirmed in its turn.
    found = extras(final["sizes"])
    result["ratio_first"] = ratio_rows(found["ratio"])
    width = widen_for_bandwidth(final["sizes"], result["ratio_first"])
    result["widened_from"] = None
    if width is not None and abs(width - final["sizes"].follower_w) > 1e-9:
        old = final["sizes"]
        sizes = make_sizes(old.unit_w, old.l, old.units_per_side, old.tail_ua, width, old.follower_l,
                           old.gate_resistor_ohm, old.vbl, old.dummies)
        corners = confirm(sizes)
        final = {"sizes": sizes, "gate_resistors": final["gate_resistors"], "corners": corners,
                 "misses": corner_misses(corners)}
        result.update(final=final, chosen=sizes, widened_from=old, confirmed=not final["misses"])
        found = extras(sizes)
    by_corner = {entry["corner"]: entry for entry in final["corners"]}
    result["vbl_case"] = [by_corner[corner] for corner, _ in VBL_CASES] + found["vbl"]
    result["trials"] = found["trial"]
    result["ratio"] = ratio_rows(found["ratio"])
    result["c_band"] = ratio_band(result["ratio"], final["sizes"])
    return result


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _plain(value):
    if isinstance(value, Sizes):
        return asdict(value)
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, float) and not math.isfinite(value):
        return None
    if isinstance(value, np.floating):
        return _plain(float(value))
    return value


def _row(entry, key):
    found = entry.get(key, {})
    if not _finite(found.get("span_db")):
        return f"{'-':>6} {'-':>11} {'-':>6} {'-':>5} {'-':>5} {'-':>6}"
    error_20 = found["error_20_db"] if _finite(found["error_20_db"]) else math.nan
    return (f"{found['span_db']:6.1f} {found['vctrl_low']:5.2f}-{found['vctrl_high']:4.2f} "
            f"{found['slope_db_per_v']:6.1f} {found['error_db']:5.2f} {error_20:5.2f} "
            f"{found['bw_min_hz'] / 1e9:6.2f}")


def print_report(result):
    print(f"{'candidate':<40} {'c':>5} " + " ".join(f"{corner + ' top':>12}" for corner in SCREEN)
          + f" {'margin':>7}  misses")
    for entry in result["screened"]:
        tops = " ".join(f"{item['simulated']['vctrl_high']:12.2f}" for item in entry["records"])
        print(f"{entry['sizes'].name():<40} {entry['sizes'].c:5.3f} {tops} {entry['margin_v']:7.3f}  "
              f"{', '.join(entry['misses']) or '-'}")

    for entry in result["tried"]:
        print(f"\n{entry['sizes'].name()}")
        print(f"{'Rg ohm':>8} {'bw GHz':>7} {'peak dB':>8}")
        for row in entry["gate_resistors"]:
            print(f"{row['gate_resistor_ohm']:8.0f} {row['bw_min_hz'] / 1e9:7.2f} {row['peaking_db']:8.2f}")
        print(f"misses at five corners: {', '.join(entry['misses']) or 'none'}")

    if result["final"] is None:
        print("\nno candidate passed the screen")
        return

    scans = [("ratio", "")]
    if result["widened_from"] is not None:
        old = result["widened_from"]
        print(f"\nfollower widened from {old.follower_w:g} to {result['chosen'].follower_w:g} um "
              f"for the bandwidth aim of {BANDWIDTH_AIM / 1e9:g} GHz")
        scans.insert(0, ("ratio_first", f" about {old.follower_w:g} um"))
    for key, about in scans:
        print(f"\nratio scan{about}")
        print(f"{'follower um':>11} {'c':>6} " + " ".join(f"{corner + ' window':>16}" for corner in RATIO_CORNERS)
              + f" {'bw GHz':>6}  misses")
        for row in result[key]:
            windows = " ".join(f"{item['simulated']['vctrl_low']:7.2f}-{item['simulated']['vctrl_high']:<8.2f}"
                               for item in row["records"])
            lowest = worst(row["records"], "bw_min_hz", -1.0)
            print(f"{row['follower_w']:11.2f} {row['c']:6.3f} {windows} {lowest / 1e9:6.2f}  "
                  f"{', '.join(row['misses']) or '-'}")

    state = "confirmed at five corners" if result["confirmed"] else "not confirmed"
    print(f"\nrecommended, {state}: {result['chosen']}")
    header = f"{'span':>6} {'window V':>11} {'slope':>6} {'err':>5} {'e20':>5} {'bw':>6}"
    print(f"{'corner':<9} {'VBL':>5} {'source':<10} {header} {'cm V':>6}")
    for entry in result["final"]["corners"] + result["vbl_case"][len(VBL_CASES):]:
        for key in ("simulated", "predicted", "predicted_square"):
            level = entry[key].get("output_cm", math.nan)
            print(f"{entry['corner']:<9} {entry['vbl']:5.2f} {key[:10]:<10} {_row(entry, key)} {level:6.3f}")

    print(f"\n{'tail uA':>7} {'mirror':>9} {'corner':<8} {'window V':>11} {'span':>6} {'slope':>6}")
    for entry in result["trials"]:
        found = entry["simulated"]
        print(f"{entry['tail_ua']:7.0f} {entry['mirror'][0]:>4g}/{entry['mirror'][1]:<4g} {entry['corner']:<8} "
              f"{found['vctrl_low']:5.2f}-{found['vctrl_high']:<5.2f} {found['span_db']:6.1f} "
              f"{found['slope_db_per_v']:6.1f}")

    levels = [entry["simulated"]["output_cm"] for entry in result["final"]["corners"]]
    print(f"\noutput common mode {min(levels):.3f} to {max(levels):.3f} V against "
          f"{CM_RANGE[0]} to {CM_RANGE[1]} V")


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m kabcellkit.sizing.vgu")
    parser.add_argument("--write", action="store_true", help="write the chosen sizes to blocks/vga/sizes.toml")
    arguments = parser.parse_args(argv)
    result = study()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text(json.dumps(_plain(result), indent=2) + "\n")
    print_report(result)
    committed = None
    try:
        committed = read_sizes()
    except ValueError as error:
        print(f"\ncommitted sizes: {error}")
    if arguments.write and result["chosen"] is not None:
        SIZES.write_text(sizes_toml(result["chosen"]))
        print(f"\nwrote {SIZES.relative_to(spice.ROOT)}")
    elif committed is not None and result["chosen"] is not None and committed != result["chosen"]:
        print(f"\ncommitted sizes differ from the recommendation: {committed}")
    if result.get("c_band"):
        low, high = result["c_band"]
        inside = low <= C_BAND[0] and C_BAND[1] <= high
        print(f"\nc passes from {low:.3f} to {high:.3f} in the scan, check band {C_BAND[0]} to {C_BAND[1]}"
              f"{'' if inside else ', which the scan does not support'}")


if __name__ == "__main__":
    main()

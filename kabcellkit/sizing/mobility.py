# ============================================================================
# mobility.py  Theta and alpha of eq. (14) from nfet_01v8 sweeps
# ============================================================================

import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from kabcellkit import spice

OUTPUT = spice.ROOT / "build" / "study" / "mobility.json"
FOLDER = spice.ROOT / "build" / "study" / "mobility"

DEVICE    = "sky130_fd_pr__nfet_01v8"
INSTANCE  = f"m.xm1.m{DEVICE}"
CORNER    = "tt"
WIDTH     = 1.0
LENGTHS   = (0.15, 0.25, 0.5)
VDD       = 1.8
VDS_STEP  = 0.025
VGS_STEP  = 0.05
VTH_VDS   = 0.05
MARGIN    = 0.1
PAPER     = {"theta": 0.54, "alpha": 0.75}
EPSILON_0 = 8.8541878128e-12
CARD      = ("u0", "lu0", "wu0", "pu0", "ute", "lute", "wute", "pute",
             "toxe", "epsrox", "tnom", "binunit")
KEYS      = ("vth", "k", "theta", "alpha", "rms", "theta_square", "alpha_square",
             "rms_square", "points")

DECK = """\
nfet_01v8 triode sweep at L = {length} um
{header}
xm1 d g 0 0 {device} w={width} l={length} nf=1
vd d 0 {vth_vds}
vg g 0 {vdd}
{extra}
.control
op
let vth = @{instance}[vth]
let leff = @{instance}[leff]
let weff = @{instance}[weff]
{lets}
print vth leff weff {names}
showmod {instance} : {card}
set wr_singlescale
dc vd {vds_step} {vdd} {vds_step} vg 0 {vdd} {vgs_step}
let id = -i(vd)
wrdata sweep.txt v(g) v(d) id
.endc
.end
"""


# ----------------------------------------------------------------------------
# Equation (14)
# ----------------------------------------------------------------------------

def current(vgs, vds, vth, k, theta, alpha, square=False):
    """Drain current of eq. (14), with the -VDS^2/2 term of eq. (1) if square."""
    overdrive = vgs - vth
    bracket = overdrive * vds - (0.5 * vds ** 2 if square else 0.0)
    return alpha * k * bracket / (1.0 + theta * overdrive)


def fit(vgs, vds, id, vth, k, square=False):
    """Least-squares theta and alpha on the relative current error."""
    vgs, vds, id = (np.asarray(values, dtype=float) for values in (vgs, vds, id))
    if not vgs.shape == vds.shape == id.shape or vgs.ndim != 1:
        raise ValueError("vgs, vds and id must be 1-D arrays of one length")
    if vgs.size < 3:
        raise ValueError(f"{vgs.size} points cannot fit two parameters")
    if not all(np.isfinite(values).all() for values in (vgs, vds, id, vth, k)):
        raise ValueError("the fit data holds a non-finite value")
    if k <= 0 or (id <= 0).any() or (vds <= 0).any() or (vgs <= vth).any():
        raise ValueError("the fit needs k > 0 and id, vds and vgs - vth above zero")

    def relative(parameters):
        return current(vgs, vds, vth, k, *parameters, square=square) / id - 1.0

    result = least_squares(relative, x0=[0.5, 1.0], xtol=1e-14, ftol=1e-14, gtol=1e-14)
    theta, alpha = result.x
    if not result.success or (1.0 + theta * (vgs - vth) <= 0).any():
        raise ValueError(f"the fit did not converge: {result.message}")
    error = relative(result.x)
    return {"theta": float(theta), "alpha": float(alpha),
            "rms": float(np.sqrt(np.mean(error ** 2))), "worst": float(np.abs(error).max())}


def triode(data, margin=MARGIN):
    """Points with VGS >= VTH + margin and VDS <= VGS - VTH."""
    overdrive = data["vgs"] - data["vth"]
    keep = (overdrive >= margin - 1e-9) & (data["vds"] <= overdrive + 1e-9)
    return data["vgs"][keep], data["vds"][keep], data["id"][keep]


# ----------------------------------------------------------------------------
# Sweep and model card
# ----------------------------------------------------------------------------

def grid(vgs_step=VGS_STEP, vds_step=VDS_STEP):
    """The (VGS, VDS) pairs of the nested sweep, VDS running fastest."""
    counts = []
    for step in (vgs_step, vds_step):
        count = VDD / step if step > 0 else 0.5
        if abs(count - round(count)) > 1e-9 or round(count) < 1:
            raise ValueError(f"step {step} V does not divide {VDD} V")
        counts.append(round(count))
    vgs = np.linspace(0.0, VDD, counts[0] + 1)
    vds = np.linspace(vds_step, VDD, counts[1])
    return np.repeat(vgs, vds.size), np.tile(vds, vgs.size)


def read_sweep(path, vgs, vds):
    """Reads wrdata columns (VDS, VGS, VDS, ID) that must cover the grid exactly."""
    table = spice.read_table(path, 4)
    if len(table) != vgs.size:
        raise spice.SimulationError(f"{path} holds {len(table)} points, the sweep asked for {vgs.size}")
    misplaced = (np.abs(table[:, 1] - vgs) > 1e-6) | (np.abs(table[:, 2] - vds) > 1e-6)
    if misplaced.any():
        raise spice.SimulationError(f"line {np.argmax(misplaced) + 1} of {path} is off the sweep grid")
    return table[:, 1], table[:, 2], table[:, 3]


def read_card(log):
    """Reads the showmod lines of the model card parameters in CARD."""
    card = {}
    for name in CARD:
        match = re.search(rf"^\s*{name}\s+({spice.NUMBER})\s*$", log, re.M)
        if not match:
            raise spice.SimulationError(f"model parameter {name} was not printed")
        card[name] = float(match[1])
    return card


def transconductance(card, leff, weff, length, temp, width=WIDTH):
    """K = u0 Cox W/L with the bin's u0 at temp and the drawn W/L."""
    unit = 1e-6 if card["binunit"] == 1 else 1.0

    def binned(name):
        return (card[name] + card["l" + name] * unit / leff + card["w" + name] * unit / weff
                + card["p" + name] * unit ** 2 / (leff * weff))

    mobility = binned("u0") * ((temp + 273.15) / card["tnom"]) ** binned("ute")
    oxide = card["epsrox"] * EPSILON_0 / card["toxe"]
    return mobility * oxide * width / length


def sweep(length, folder, vgs_step=VGS_STEP, vds_step=VDS_STEP, width=WIDTH, corner=CORNER,
          extra="", probes=None):
    """Runs one device and returns VTH, K, the whole swept grid and the probes.

    extra is more netlist beside the device, and probes maps a name to an
    expression that the operating point prints (such as a second device's gm).
    """
    probes = probes or {}
    vgs, vds = grid(vgs_step, vds_step)
    deck = DECK.format(length=length, header=spice.corner_header(corner).strip(),
                       device=DEVICE, instance=INSTANCE, width=f"{width:g}", vdd=VDD,
                       vth_vds=VTH_VDS, vds_step=vds_step, vgs_step=vgs_step,
                       card=" ".join(CARD), extra=extra,
                       lets="\n".join(f"let {name} = {value}" for name, value in probes.items()),
                       names=" ".join(probes))
    (Path(folder) / "sweep.txt").unlink(missing_ok=True)
    log = spice.run(deck, folder, "sweep")

    printed = spice.figures(log, ["vth", "leff", "weff", *probes])
    temp = spice.corners()[corner]["temp"]
    k = transconductance(read_card(log), printed["leff"], printed["weff"], length, temp, width)
    vgs, vds, id = read_sweep(Path(folder) / "sweep.txt", vgs, vds)
    return {"vth": printed["vth"], "k": k, "vgs": vgs, "vds": vds, "id": id,
            "probes": {name: printed[name] for name in probes}}


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def study(length, folder, vgs_step=VGS_STEP, vds_step=VDS_STEP, **device):
    """Both fits of one device; device passes width, corner, extra and probes to sweep."""
    data = sweep(length, folder, vgs_step, vds_step, **device)
    vgs, vds, id = triode(data)
    printed = fit(vgs, vds, id, data["vth"], data["k"])
    square = fit(vgs, vds, id, data["vth"], data["k"], square=True)
    return {
        "vth": data["vth"], "k": data["k"],
        "theta": printed["theta"], "alpha": printed["alpha"],
        "rms": printed["rms"], "worst": printed["worst"],
        "theta_square": square["theta"], "alpha_square": square["alpha"],
        "rms_square": square["rms"], "worst_square": square["worst"],
        "points": int(vgs.size), "probes": data["probes"],
    }


def load(path=OUTPUT):
    """Fit results per length in um, as written by main()."""
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing, run python -m kabcellkit.sizing.mobility")
    try:
        lengths = json.loads(path.read_text())["lengths"]
        result = {float(length): record for length, record in lengths.items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise spice.SimulationError(f"{path} is garbled: {error}")
    for length, record in result.items():
        missing = [key for key in KEYS if key not in record]
        if missing:
            raise spice.SimulationError(f"{path} lacks {', '.join(missing)} at L = {length} um")
    return result


def main():
    # two ngspice processes at most
    with ThreadPoolExecutor(max_workers=2) as pool:
        records = pool.map(lambda length: study(length, FOLDER / f"{length:g}"), LENGTHS)
        lengths = {f"{length:g}": record for length, record in zip(LENGTHS, records)}

    result = {"device": DEVICE, "corner": CORNER, "width": WIDTH, "margin": MARGIN,
              "vgs_step": VGS_STEP, "vds_step": VDS_STEP, "paper": PAPER, "lengths": lengths}
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text(json.dumps(result, indent=2) + "\n")

    print(f"{'L um':>6} {'vth':>7} {'k A/V2':>10} {'theta':>7} {'alpha':>7} {'rms':>7} "
          f"{'theta2':>7} {'alpha2':>7} {'rms2':>7} {'points':>6}")
    for length, record in lengths.items():
        print(f"{length:>6} {record['vth']:7.4f} {record['k']:10.3e} {record['theta']:7.4f} "
              f"{record['alpha']:7.4f} {record['rms']:7.4f} {record['theta_square']:7.4f} "
              f"{record['alpha_square']:7.4f} {record['rms_square']:7.4f} {record['points']:6d}")
    print(f"paper (65 nm) theta {PAPER['theta']} alpha {PAPER['alpha']}")


if __name__ == "__main__":
    main()

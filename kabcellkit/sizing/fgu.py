# ============================================================================
# fgu.py  FGU pair, load and VB replica sizing study
# ============================================================================

import itertools
import json
import math
from dataclasses import asdict, dataclass, replace

import numpy as np

from kabcellkit import spice
from kabcellkit.measure import bandwidth
from kabcellkit.primitives import resstring
from kabcellkit.sizing import vgu
from kabcellkit.sizing.sizes_file import read_sections

OUTPUT = spice.ROOT / "build" / "study" / "fgu.json"
FOLDER = spice.ROOT / "build" / "study" / "fgu"
SIZES  = spice.ROOT / "blocks" / "vga" / "fgu_sizes.toml"

NFET       = vgu.DEVICE
PFET       = "sky130_fd_pr__pfet_01v8"
RL_DEVICE  = "sky130_fd_pr__res_high_po_1p41"
SET_DEVICE = "sky130_fd_pr__res_high_po_0p35"
# The drawn FGU left 12 mV of input margin at ss_lowrc_hot, where slow
# devices run hot on a tail 1.40 times typical, so the study holds that
# crossing as well as the specification's corners.
CROSSINGS  = ("ss_lowrc_hot",)
CORNERS    = vgu.CORNERS + CROSSINGS
SCREEN     = vgu.SCREEN + CROSSINGS

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
KIT_MIN_W         = vgu.KIT_MIN_W
KIT_MIN_L         = vgu.KIT_MIN_L
GAIN_MIN_DB       = 6.0
GAIN_MAX_DB       = 12.0
GAIN_AIM_DB       = 10.0
BANDWIDTH_GOAL    = vgu.BANDWIDTH_GOAL      # Hz
BANDWIDTH_AIM     = vgu.BANDWIDTH_AIM       # Hz, the goal and room for what the load model leaves out
TAIL_MARGIN_MV    = 100.0
INPUT_MARGIN_MV   = 50.0
SET_MARGIN_MV     = 150.0                   # tail margin the replica holds at tt
PEAKING_MAX       = vgu.PEAKING_MAX         # dB
TAIL_RANGE_UA     = vgu.TAIL_RANGE_UA
LOOP_GAIN_MIN_DB  = 30.0
PHASE_MARGIN_MIN  = 60.0                    # degrees
REPLICA_MARGIN_MV = 50.0                    # VDS - VDSAT of the replica's bias and amplifier

# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------
VDD             = vgu.VDD
# The load per output follows the extraction of the drawn fgu, coupling and
# vgu cells in the fgu_ac bench: about 46 fF of the coupling cell's bottom
# plate, top-plate wiring and cross-coupling, about 20 fF of the VGU's gates
# and wiring, and about 10 fF of the FGU's own wiring. With 60 fF and no
# junctions the study read the bandwidth at ss_cold 1.8 times too high, so
# the devices now carry the junctions of one-finger units as well.
LOAD_F          = 80e-15
DIFFUSION_UM    = 0.29          # source and drain of a one-finger unit
FREQUENCY_START = 1e3
FREQUENCY_STOP  = 1e10
POINTS_PER_DEC  = 20
SPOT            = vgu.SPOT
MIRROR_W        = vgu.MIRROR_W  # um, the unit testbench's tail and its diode
MIRROR_L        = vgu.MIRROR_L
TAIL_UNIT_W     = 4.0           # um, the tail mirror's unit in the replica
TAIL_UNIT_L     = 0.5
TAIL_UNITS      = 8             # units of one FGU tail
BIAS_UNITS      = 4             # pfet diode units; the set resistor and the OTA tail take one each
VDSAT_GUESS     = 0.17          # V, first estimate of the tail's VDSAT at tt
RL_W            = 1.41          # um
SET_W           = 0.35          # um
HOLD_GAIN       = 1e3           # ideal loop that holds a screened tail node, VB per V
HOLD_START      = 1.15          # V, nodeset of a held VB
SCAN_VB         = (0.8, 1.6, 0.005)
PROBE_V         = 0.1           # V across a copy of RL that reads its value at the corner
UNITS_PER_DECK  = 32

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
PAIRS           = ((0.15, 4.0), (0.25, 3.0), (0.25, 4.0), (0.25, 5.0))    # (l, unit_w) um
UNIT_COUNTS     = (6, 8)
FOLLOWER_WIDTHS = (2.0, 3.0, 4.0)
FOLLOWER_L      = 0.15
LOAD_RESISTORS  = (500.0, 750.0, 1000.0)
TAILS_UA        = (300.0, 350.0, 400.0)
SCREEN_GATE     = (0.42, 1.0)                                              # (w, l) um
GATE_PFETS      = ((1.0, 0.5), (0.42, 0.5), (0.42, 1.0), (0.42, 2.0), (0.42, 4.0))
CONFIRM_MAX     = 8
CALIBRATION     = dict(unit_w=4.0, l=0.25, units_per_side=6, follower_w=3.0, rl_ohm=750.0)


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
    rl_ohm: float
    gate_w: float
    gate_l: float

    @property
    def pair_w(self):
        return self.unit_w * self.units_per_side

    def name(self):
        return (f"p{self.unit_w:g}x{self.units_per_side}l{self.l:g}_f{self.follower_w:g}"
                f"l{self.follower_l:g}_r{self.rl_ohm:g}_t{self.tail_ua:g}_g{self.gate_w:g}l{self.gate_l:g}")


@dataclass(frozen=True)
class Replica:
    divider: int              # the replica is one FGU half scaled down by this
    set_ohm: float            # nominal res_high_po that sets the tail node
    amp_w: float              # pfet input pair of the amplifier
    amp_l: float
    pfet_w: float             # pfet mirror unit
    pfet_l: float
    load_w: float             # nfet loads of the amplifier
    load_l: float
    cap_w: float              # nfet gate capacitor on VB
    cap_l: float


REPLICA = Replica(divider=2, set_ohm=math.nan, amp_w=16.0, amp_l=0.5, pfet_w=8.0, pfet_l=1.0,
                  load_w=2.0, load_l=1.0, cap_w=10.0, cap_l=10.0)

PAIR_KEYS    = ("unit_w", "l", "units_per_side", "dummies")
LOAD_KEYS    = ("tail_ua", "follower_w", "follower_l", "rl_ohm", "gate_w", "gate_l")
REPLICA_KEYS = ("divider", "set_ohm", "amp_w", "amp_l", "pfet_w", "pfet_l", "load_w", "load_l",
                "cap_w", "cap_l")
SECTIONS     = (("fgu_pair", PAIR_KEYS), ("fgu", LOAD_KEYS), ("vb_replica", REPLICA_KEYS))
INTEGERS     = ("units_per_side", "dummies", "divider")

UNITS = {"unit_w": "um", "l": "um", "units_per_side": "ABBA/BAAB rows", "dummies": "per row end",
         "tail_ua": "uA, typical", "follower_w": "um", "follower_l": "um",
         "rl_ohm": f"ohm nominal, res_high_po {RL_W} um", "gate_w": "um, pfet_01v8 gate resistor",
         "gate_l": "um", "divider": "replica current, one half over this",
         "set_ohm": f"ohm nominal, res_high_po {SET_W} um", "amp_w": "um, pfet input pair",
         "amp_l": "um", "pfet_w": "um, pfet mirror unit", "pfet_l": "um",
         "load_w": "um, nfet amplifier loads", "load_l": "um", "cap_w": "um, nfet gate on VB",
         "cap_l": "um"}


def make_sizes(unit_w, l, units_per_side, tail_ua, follower_w, follower_l, rl_ohm,
               gate_w=SCREEN_GATE[0], gate_l=SCREEN_GATE[1], dummies=1):
    return Sizes(unit_w, l, units_per_side, dummies, tail_ua, follower_w, follower_l, rl_ohm,
                 gate_w, gate_l)


def read_sizes(path=SIZES):
    """Committed FGU sizes and VB replica, as (Sizes, Replica)."""
    values = read_sections(path, SECTIONS, INTEGERS)
    return (Sizes(**{key: values[key] for key in PAIR_KEYS + LOAD_KEYS}),
            Replica(**{key: values[key] for key in REPLICA_KEYS}))


def sizes_toml(sizes, replica):
    lines = ["# " + "=" * 76,
             "# fgu_sizes.toml  Written by kabcellkit.sizing.fgu from the study's recommendation",
             "# " + "=" * 76]
    for section, keys in SECTIONS:
        source = replica if section == "vb_replica" else sizes
        lines += ["", f"[{section}]"]
        for key in keys:
            value = getattr(source, key)
            text = f"{key:<15}= {value:g}" if isinstance(value, float) else f"{key:<15}= {value}"
            lines.append(f"{text:<27}# {UNITS[key]}")
    return "\n".join(lines) + "\n"


def resistor_length(ohm, w):
    """Body length of one res_high_po of nominal value ohm; the model is linear in l."""
    short = resstring.high_po(w, 0.0, resstring.SHEET["res_high_po"])
    per_um = resstring.high_po(w, 1.0, resstring.SHEET["res_high_po"]) - short
    return (ohm - short) / per_um


def least_resistor(w):
    return resstring.high_po(w, resstring.MINIMUM_L, resstring.SHEET["res_high_po"])


# ----------------------------------------------------------------------------
# Rules on the committed sizes
# ----------------------------------------------------------------------------

FIGURE_KEYS  = ("gain_db", "bw_hz", "tail_margin_mv", "input_margin_mv", "ratio_db")
LOOP_KEYS    = ("loop_gain_db", "phase_margin_deg", "replica_margin_mv")


def misses(result):
    """Constraints of one corner of the unit that a result breaks, as short text."""
    found = []
    if result["gain_db"] < GAIN_MIN_DB:
        found.append(f"gain {result['gain_db']:.2f} dB")
    if result["gain_db"] > GAIN_MAX_DB:
        found.append(f"gain {result['gain_db']:.2f} dB above {GAIN_MAX_DB:g}")
    # The aim holds here, because the drawn cells read 0.94 GHz at ss_cold
    # where this testbench, even with its 80 fF, reads 1.14 GHz.
    if not result["bw_hz"] >= BANDWIDTH_AIM:
        found.append(f"bandwidth {result['bw_hz'] / 1e9:.3f} GHz")
    if result["tail_margin_mv"] < TAIL_MARGIN_MV:
        found.append(f"tail margin {result['tail_margin_mv']:.0f} mV")
    if result["input_margin_mv"] < INPUT_MARGIN_MV:
        found.append(f"input margin {result['input_margin_mv']:.0f} mV")

    # The width ratio must give at least half the gain in dB, RL the rest.
    if result["ratio_db"] < result["gain_db"] / 2:
        found.append(f"ratio {result['ratio_db']:.1f} of {result['gain_db']:.1f} dB")
    return found


def replica_misses(result):
    found = []
    if result["loop_gain_db"] < LOOP_GAIN_MIN_DB:
        found.append(f"loop gain {result['loop_gain_db']:.1f} dB")
    if result["phase_margin_deg"] < PHASE_MARGIN_MIN:
        found.append(f"phase margin {result['phase_margin_deg']:.0f} deg")
    if result["replica_margin_mv"] < REPLICA_MARGIN_MV:
        found.append(f"replica device margin {result['replica_margin_mv']:.0f} mV")
    return found


def check_sizes(sizes, replica, figures):
    """Every broken constraint of the study, as text; empty when the sizes hold.

    figures maps each of the study's corners to the unit's and the replica's
    figures, simulated or taken from the stack budget.
    """
    failures = []
    if sizes.units_per_side < 2 or sizes.units_per_side % 2:
        failures.append(f"units per side {sizes.units_per_side} must be even and 2 or more")
    if sizes.dummies < 1:
        failures.append(f"dummies {sizes.dummies} must be 1 or more per row end")
    for name, value in (("unit_w", sizes.unit_w), ("follower_w", sizes.follower_w),
                        ("gate_w", sizes.gate_w), ("amp_w", replica.amp_w),
                        ("pfet_w", replica.pfet_w), ("load_w", replica.load_w),
                        ("cap_w", replica.cap_w)):
        if value < KIT_MIN_W - 1e-9:
            failures.append(f"{name} {value} um is below the kit minimum of {KIT_MIN_W} um")
    for name, value in (("l", sizes.l), ("follower_l", sizes.follower_l), ("gate_l", sizes.gate_l),
                        ("amp_l", replica.amp_l), ("pfet_l", replica.pfet_l),
                        ("load_l", replica.load_l), ("cap_l", replica.cap_l)):
        if value < KIT_MIN_L - 1e-9:
            failures.append(f"{name} {value} um is below the kit minimum of {KIT_MIN_L} um")
    if not TAIL_RANGE_UA[0] <= sizes.tail_ua <= TAIL_RANGE_UA[1]:
        failures.append(f"tail {sizes.tail_ua} uA lies outside {TAIL_RANGE_UA[0]:g} to {TAIL_RANGE_UA[1]:g} uA")
    if sizes.rl_ohm < least_resistor(RL_W):
        failures.append(f"RL {sizes.rl_ohm:g} ohm is below the shortest res_high_po "
                        f"({least_resistor(RL_W):.0f} ohm)")
    if not replica.set_ohm >= least_resistor(SET_W):
        failures.append(f"set resistor {replica.set_ohm:g} ohm is below the shortest res_high_po")
    failures += replica_shape(sizes, replica)

    missing = [corner for corner in CORNERS if not isinstance(figures.get(corner), dict)]
    if missing:
        raise ValueError(f"the figures lack the corners {', '.join(missing)}")
    for corner in CORNERS:
        found = figures[corner]
        bad = [key for key in FIGURE_KEYS + LOOP_KEYS if not _number(found.get(key))]
        if bad:
            raise ValueError(f"the figures at {corner} lack {', '.join(bad)}")
        failures += [f"{corner}: {text}" for text in misses(found) + replica_misses(found)]
    return failures


def replica_shape(sizes, replica):
    """The replica must scale one half by whole units."""
    failures = []
    divider = replica.divider
    if divider < 1:
        return [f"replica divider {divider} must be 1 or more"]
    if sizes.units_per_side % divider:
        failures.append(f"replica divider {divider} does not divide {sizes.units_per_side} units")
    if TAIL_UNITS % (2 * divider):
        failures.append(f"replica divider {divider} does not give whole tail units of {TAIL_UNITS}")
    if sizes.follower_w / divider < KIT_MIN_W - 1e-9:
        failures.append(f"replica follower {sizes.follower_w / divider:g} um is below the kit minimum")
    return failures


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and not math.isnan(value)


# ----------------------------------------------------------------------------
# Stack budget
# ----------------------------------------------------------------------------

PART_KEYS = ("vgs_load", "rl_ohm", "tail_v", "vdsat_input", "vdsat_tail")


def budget(sizes, corner, parts):
    """Tail and input margins in mV from the parts of the stack.

    parts holds the load's VGS with body effect, RL at the corner, the tail
    node that the replica sets and the saturation voltages of the input and
    tail devices.
    """
    missing = [key for key in PART_KEYS if not _number(parts.get(key))]
    if missing:
        raise ValueError(f"the stack parts lack {', '.join(missing)}")
    drain = VDD - parts["vgs_load"] - side_current(sizes, corner) * parts["rl_ohm"]
    return {"tail_margin_mv": 1000 * (parts["tail_v"] - parts["vdsat_tail"]),
            "input_margin_mv": 1000 * (drain - parts["tail_v"] - parts["vdsat_input"]),
            "drain_v": drain}


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

side_current = vgu.side_current


def reference_current(sizes, corner):
    """IREF of the replica, one tail unit's share of the PTAT tail."""
    return sizes.tail_ua * 1e-6 * vgu.tail_factor(corner) / TAIL_UNITS


# ----------------------------------------------------------------------------
# VB replica
# ----------------------------------------------------------------------------

AMPLIFIER = (("xnbias", NFET), ("xpbias1", PFET), ("xpset", PFET), ("xptail", PFET), ("xpa", PFET),
             ("xpb", PFET), ("xna", NFET), ("xnb", NFET), ("xnc", NFET), ("xpm", PFET),
             ("xpout", PFET), ("xnout", NFET))


def replica_subckt(sizes, replica, name="fgu_vb", broken=False):
    """The VB replica at transistor level.

    One FGU half, scaled down by the divider, sits on its share of tail
    units, with RL repeated divider times in series. A symmetric OTA with a pfet input pair compares its tail node TR with VT,
    the PTAT current in a res_high_po, and drives VB. With broken set, the
    replica's input gates come out on VBR for a loop-gain run.
    """
    divider = replica.divider
    units = sizes.units_per_side // divider
    gate = "VBR" if broken else "VB"
    nfet = lambda w, l: f"{NFET} w={w:g} l={l:g} nf=1"
    pfet = lambda w, l: f"{PFET} w={w:g} l={l:g} nf=1"
    tail = nfet(TAIL_UNIT_W, TAIL_UNIT_L)
    segment = resistor_length(sizes.rl_ohm, RL_W)
    lines = [f".subckt {name} VB VDD VSS IREF" + (" VBR" if broken else ""),
             "* reference and replica tail",
             f"xnref IREF IREF VSS VSS {tail}",
             *[f"xtail{index} TR IREF VSS VSS {tail}" for index in range(1, TAIL_UNITS // (2 * divider) + 1)],
             "* replica half",
             *[f"xin{index} DR {gate} TR VSS {nfet(sizes.unit_w, sizes.l)}" for index in range(1, units + 1)],
             *[f"xrl{index} {'AR' if index == 1 else f'R{index - 1}'} {'DR' if index == divider else f'R{index}'} "
               f"VSS {RL_DEVICE} l={segment:.3f}" for index in range(1, divider + 1)],
             f"xfol VDD GR AR VSS {nfet(sizes.follower_w / divider, sizes.follower_l)}",
             f"xgate GR VSS VDD VDD {pfet(sizes.gate_w, sizes.gate_l)}",
             "* bias and set point",
             f"xnbias PB IREF VSS VSS {tail}",
             *[f"xpbias{index} PB PB VDD VDD {pfet(replica.pfet_w, replica.pfet_l)}"
               for index in range(1, BIAS_UNITS + 1)],
             f"xpset VT PB VDD VDD {pfet(replica.pfet_w, replica.pfet_l)}",
             f"xrset VT VSS VSS {SET_DEVICE} l={resistor_length(replica.set_ohm, SET_W):.3f}",
             "* amplifier",
             f"xptail CS PB VDD VDD {pfet(replica.pfet_w, replica.pfet_l)}",
             f"xpa NA TR CS VDD {pfet(replica.amp_w, replica.amp_l)}",
             f"xpb NB VT CS VDD {pfet(replica.amp_w, replica.amp_l)}",
             f"xna NA NA VSS VSS {nfet(replica.load_w, replica.load_l)}",
             f"xnb NB NB VSS VSS {nfet(replica.load_w, replica.load_l)}",
             f"xnc PM NA VSS VSS {nfet(replica.load_w, replica.load_l)}",
             f"xpm PM PM VDD VDD {pfet(replica.pfet_w, replica.pfet_l)}",
             f"xpout VB PM VDD VDD {pfet(replica.pfet_w, replica.pfet_l)}",
             f"xnout VB NB VSS VSS {nfet(replica.load_w, replica.load_l)}",
             f"xcap VSS VB VSS VSS {nfet(replica.cap_w, replica.cap_l)}",
             f".ends {name}"]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# ----------------------------------------------------------------------------
# Unit testbench
# ----------------------------------------------------------------------------

KINDS = ("hold", "replica", "loop", "scan")


@dataclass(frozen=True)
class Item:
    sizes: Sizes
    replica: Replica
    kind: str = "replica"
    hold_v: float = math.nan


def item(sizes, replica, kind="replica", hold_v=math.nan):
    """One unit of a deck.

    hold: an ideal loop sets VB so that the tail node sits at hold_v.
    replica: VB comes from the VB replica. loop: the same, with the replica's
    loop broken for its loop gain. scan: VB is swept from a source.
    """
    if kind not in KINDS:
        raise ValueError(f"unknown testbench kind {kind}")
    if kind == "hold" and not _number(hold_v):
        raise ValueError("a held unit needs its tail voltage")
    return Item(sizes, replica, kind, hold_v)


def junctions(w):
    """Drain and source areas and perimeters of a one-finger unit of width w, as drawn."""
    area, edge = w * DIFFUSION_UM, 2 * (w + DIFFUSION_UM)
    return f"ad={area:.4g} as={area:.4g} pd={edge:.4g} ps={edge:.4g}"


def _unit_lines(entry, number, corner):
    sizes, tag = entry.sizes, f"_{number}"
    gate = "vscan" if entry.kind == "scan" else f"vb{tag}"
    signal = entry.kind != "loop"
    unit = f"{NFET} w={sizes.unit_w:g} l={sizes.l:g} nf=1 {junctions(sizes.unit_w)}"
    pair = [f"xa{index}{tag} outn{tag} inp{tag} tail{tag} 0 {unit}" for index in range(1, sizes.units_per_side + 1)]
    pair += [f"xb{index}{tag} outp{tag} inn{tag} tail{tag} 0 {unit}" for index in range(1, sizes.units_per_side + 1)]
    mirror = f"{NFET} w={MIRROR_W:g} l={MIRROR_L:g} nf=1"
    lines = [f"* unit {number}, {entry.kind}",
             f"vip{tag} inp{tag} {gate} dc 0" + (" ac 0.5" if signal else ""),
             f"vin{tag} inn{tag} {gate} dc 0" + (" ac -0.5" if signal else ""),
             *pair,
             f"iref{tag} vdd bias{tag} {2 * side_current(sizes, corner):.6e}",
             f"xr{tag} bias{tag} bias{tag} 0 0 {mirror}",
             f"xt{tag} tail{tag} bias{tag} 0 0 {mirror}"]
    segment = resistor_length(sizes.rl_ohm, RL_W)
    for side, drain in (("n", "outn"), ("p", "outp")):
        lines += [f"xf{side}{tag} vdd g{side}{tag} a{side}{tag} 0 {NFET} w={sizes.follower_w:g} "
                  f"l={sizes.follower_l:g} nf=1 {junctions(sizes.follower_w)}",
                  f"xg{side}{tag} g{side}{tag} 0 vdd vdd {PFET} w={sizes.gate_w:g} l={sizes.gate_l:g} nf=1 "
                  f"{junctions(sizes.gate_w)}",
                  f"xl{side}{tag} a{side}{tag} {drain}{tag} 0 {RL_DEVICE} l={segment:.3f}",
                  f"c{side}{tag} {drain}{tag} 0 {LOAD_F:g}"]
    if entry.kind == "scan":
        return "\n".join(lines)
    if entry.kind == "hold":
        # VB saturates at the rails, so a stack that cannot reach the held
        # tail voltage shows up as a miss instead of a runaway.
        lines += [f"vhold{tag} hold{tag} 0 {entry.hold_v:.6f}",
                  f"bhold{tag} vb{tag} 0 v = {VDD / 2:g} * (1 + tanh({2 * HOLD_GAIN / VDD:.6g} "
                  f"* (v(hold{tag}) - v(tail{tag}))))",
                  f".nodeset v(vb{tag})={HOLD_START:g} v(tail{tag})={entry.hold_v:.6f}"]
        return "\n".join(lines)

    broken = entry.kind == "loop"
    lines += [replica_subckt(sizes, entry.replica, f"fgu_vb{tag}", broken),
              f"vsr{tag} vdd vr{tag} 0",
              f"irr{tag} vdd ir{tag} {reference_current(sizes, corner):.6e}",
              f"xrep{tag} vb{tag} vr{tag} 0 ir{tag}" + (f" vbr{tag}" if broken else "") + f" fgu_vb{tag}",
              f"xprobe{tag} rp{tag} 0 0 {RL_DEVICE} l={segment:.3f}",
              f"vprobe{tag} rp{tag} 0 {PROBE_V:g}"]
    if broken:
        # The inductor closes the loop for the operating point and opens it
        # for the AC run, in which VBR is driven through the capacitor.
        lines += [f"lbreak{tag} vb{tag} vbr{tag} 1e9",
                  f"cinject{tag} vbr{tag} inject{tag} 1",
                  f"vinject{tag} inject{tag} 0 dc 0 ac 1"]
    return "\n".join(lines)


UNIT_KEYS    = ("vb", "tail_v", "tail_margin_mv", "input_margin_mv", "gm_pair", "gm_load", "vgs_load",
                "vdsat_input", "vdsat_tail")
REPLICA_OPS  = ("set_v", "replica_tail_v", "replica_ua", "rl_corner_ohm", "set_ua")
DEVICE_KEYS  = tuple(f"margin_{name}" for name, _ in AMPLIFIER)


def _op_keys(entry):
    return UNIT_KEYS if entry.kind == "hold" else UNIT_KEYS + REPLICA_OPS + DEVICE_KEYS


def _op_lets(entry, number):
    tag, units = f"_{number}", entry.sizes.units_per_side
    device = lambda name: f"@m.{name}{tag}.m{NFET}"
    inner = lambda name, model: f"@m.xrep{tag}.{name}.m{model}"
    values = {
        "vb": f"v(vb{tag})",
        "tail_v": f"v(tail{tag})",
        "tail_margin_mv": f"1000 * (v(tail{tag}) - {device('xt')}[vdsat])",
        "input_margin_mv": f"1000 * (v(outn{tag}) - v(tail{tag}) - {device('xa1')}[vdsat])",
        "gm_pair": f"{units} * {device('xa1')}[gm]",
        "gm_load": f"{device('xfn')}[gm] + {device('xfn')}[gmbs]",
        "vgs_load": f"{VDD} - v(an{tag})",
        "vdsat_input": f"{device('xa1')}[vdsat]",
        "vdsat_tail": f"{device('xt')}[vdsat]",
    }
    if entry.kind != "hold":
        values.update({
            "set_v": f"v(xrep{tag}.vt)",
            "replica_tail_v": f"v(xrep{tag}.tr)",
            "replica_ua": f"1e6 * i(vsr{tag})",
            "rl_corner_ohm": f"-{PROBE_V:g} / i(vprobe{tag})",
            "set_ua": f"1e6 * abs({inner('xpset', PFET)}[id])",
        })
        for (name, model), key in zip(AMPLIFIER, DEVICE_KEYS):
            values[key] = f"1000 * (abs({inner(name, model)}[vds]) - abs({inner(name, model)}[vdsat]))"
    return [f"let fig{number}_{key} = {values[key]}" for key in _op_keys(entry)]


def unit_deck(entries, corner):
    """Independent units in one deck, one ngspice process per corner."""
    blocks = "\n\n".join(_unit_lines(entry, number, corner) for number, entry in enumerate(entries))
    measured = [number for number, entry in enumerate(entries) if entry.kind != "scan"]
    signals = [number for number, entry in enumerate(entries) if entry.kind != "loop"]
    loops = [number for number, entry in enumerate(entries) if entry.kind == "loop"]
    scans = [number for number, entry in enumerate(entries) if entry.kind == "scan"]
    if len(scans) > 1:
        raise ValueError("one deck sweeps VB for one unit at most")

    lets = [line for number in measured for line in _op_lets(entries[number], number)]
    names = [f"fig{number}_{key}" for number in measured for key in _op_keys(entries[number])]
    control = ["set wr_singlescale"]
    if scans:
        tag = f"_{scans[0]}"
        probes = [f"@m.xt{tag}.m{NFET}[vdsat]", f"@m.xa1{tag}.m{NFET}[vdsat]"]
        control += [f"save all {' '.join(probes)}"]
    control += ["op", *lets]
    control += [f"print {' '.join(names[start:start + 16])}" for start in range(0, len(names), 16)]
    if scans:
        start, stop, step = SCAN_VB
        control += [f"dc vscan {start:g} {stop:g} {step:g}",
                    f"wrdata scan.txt v(tail{tag}) v(outn{tag}) {' '.join(probes)}"]
    control += [f"ac dec {POINTS_PER_DEC} {FREQUENCY_START:g} {FREQUENCY_STOP:g}"]
    if signals:
        control += ["wrdata gain.txt " + " ".join(f"db(v(outp_{number}) - v(outn_{number}))"
                                                   for number in signals)]
    if loops:
        control += ["wrdata loop.txt " + " ".join(
            f"db(-v(vb_{number}) / v(vbr_{number})) 180 / pi * cph(-v(vb_{number}) / v(vbr_{number}))"
            for number in loops)]
    scan_source = "vscan vscan 0 1.2\n" if scans else ""
    body = "\n".join(control)
    return f"""\
FGU units with ideal PTAT tail references
{spice.corner_header(corner).strip()}

* supply
vdd vdd 0 {VDD}
{scan_source}
{blocks}

.control
{body}
.endc
.end
"""


def _frequency(table, path):
    frequency = table[:, 0]
    points = round(math.log10(FREQUENCY_STOP / FREQUENCY_START) * POINTS_PER_DEC) + 1
    if (frequency.size != points or (np.diff(frequency) <= 0).any()
            or abs(frequency[0] / FREQUENCY_START - 1) > 1e-9
            or abs(frequency[-1] / FREQUENCY_STOP - 1) > 1e-9):
        raise spice.SimulationError(f"{path} is off the frequency grid")
    return frequency


def gain_figures(frequency, gain_db):
    try:
        corner = bandwidth.upper_3db(frequency, gain_db, SPOT)
    except bandwidth.NoCrossing:
        corner = math.nan
    return {"gain_db": bandwidth.gain_at(frequency, gain_db, SPOT), "bw_hz": corner,
            "peaking_db": bandwidth.peaking(frequency, gain_db, SPOT)}


def loop_figures(frequency, magnitude_db, phase_deg):
    """Low-frequency loop gain, unity-gain frequency and phase margin of T = -VB/VBR."""
    crossing = np.flatnonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))
    if crossing.size == 0:
        raise spice.SimulationError("the replica's loop gain does not cross 0 dB in the sweep")
    index = crossing[0]
    share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    log_f = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    return {"loop_gain_db": float(magnitude_db[0]), "unity_hz": float(10 ** log_f),
            "phase_margin_deg": float(180 + phase)}


def vb_window(vb, tail_v, drain_v, vdsat_tail, vdsat_input):
    """Lowest and highest VB of the scan at which both margins hold."""
    tail = 1000 * (tail_v - vdsat_tail)
    inner = 1000 * (drain_v - tail_v - vdsat_input)
    holds = (tail >= TAIL_MARGIN_MV) & (inner >= INPUT_MARGIN_MV)
    if not holds.any():
        return math.nan, math.nan
    return float(vb[holds].min()), float(vb[holds].max())


def simulate(entries, corner, folder):
    """Records of each unit at one corner."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("gain.txt", "loop.txt", "scan.txt"):
        (folder / stale).unlink(missing_ok=True)
    log = spice.run(unit_deck(entries, corner), folder, "units")
    signals = [number for number, entry in enumerate(entries) if entry.kind != "loop"]
    loops = [number for number, entry in enumerate(entries) if entry.kind == "loop"]
    scans = [number for number, entry in enumerate(entries) if entry.kind == "scan"]
    values = spice.figures(log, [f"fig{number}_{key}" for number, entry in enumerate(entries)
                                 if entry.kind != "scan" for key in _op_keys(entry)])

    records = [{"corner": corner, "kind": entry.kind, "tail_factor": vgu.tail_factor(corner)}
               for entry in entries]
    for number, entry in enumerate(entries):
        if entry.kind == "scan":
            continue
        found = {key: values[f"fig{number}_{key}"] for key in _op_keys(entry) if key not in DEVICE_KEYS}
        found["ratio_db"] = 20 * math.log10(found["gm_pair"] / found["gm_load"])
        if entry.kind != "hold":
            found["replica_margin_mv"] = min(values[f"fig{number}_{key}"] for key in DEVICE_KEYS)
            found["replica_ua"] += 1e6 * reference_current(entry.sizes, corner)
        records[number].update(found)
    if signals:
        table = spice.read_table(folder / "gain.txt", 1 + len(signals))
        frequency = _frequency(table, folder / "gain.txt")
        for column, number in enumerate(signals, start=1):
            records[number].update(gain_figures(frequency, table[:, column]))
    if loops:
        table = spice.read_table(folder / "loop.txt", 1 + 2 * len(loops))
        frequency = _frequency(table, folder / "loop.txt")
        for column, number in enumerate(loops):
            records[number].update(loop_figures(frequency, table[:, 1 + 2 * column], table[:, 2 + 2 * column]))
    if scans:
        table = spice.read_table(folder / "scan.txt", 1 + 4)
        low, high = vb_window(*(table[:, column] for column in range(5)))
        records[scans[0]].update(vb_low=low, vb_high=high)
    return records


def run_many(name, corner, entries):
    """Records of many units at one corner, in decks of UNITS_PER_DECK, one deck at a time."""
    records = []
    for start in range(0, len(entries), UNITS_PER_DECK):
        chunk = entries[start:start + UNITS_PER_DECK]
        records += simulate(chunk, corner, FOLDER / name / f"{corner}_{start // UNITS_PER_DECK}")
    return records


# ----------------------------------------------------------------------------
# Set point
# ----------------------------------------------------------------------------

def calibrate(sizes_list):
    """Set resistor per size that holds the tail SET_MARGIN_MV above its VDSAT at tt.

    The set node VT is the set current times the resistor, and the tail node
    follows VT one for one, so a first run from an estimate gives the
    resistor and a second run confirms it.
    """
    resistors = [(SET_MARGIN_MV / 1000 + VDSAT_GUESS) / (sizes.tail_ua * 1e-6 / (BIAS_UNITS * TAIL_UNITS))
                 for sizes in sizes_list]
    history = []
    for round_ in range(2):
        entries = [item(sizes, replace(REPLICA, set_ohm=value)) for sizes, value in zip(sizes_list, resistors)]
        records = simulate(entries, "tt", FOLDER / "calibration" / f"round{round_}")
        history.append([{"set_ohm": value, "tail_margin_mv": entry["tail_margin_mv"], "set_v": entry["set_v"]}
                        for value, entry in zip(resistors, records)])
        if round_ == 0:
            resistors = [round(value * (entry["set_v"] + (SET_MARGIN_MV - entry["tail_margin_mv"]) / 1000)
                               / entry["set_v"], -1) for value, entry in zip(resistors, records)]
    return resistors, history


def set_points(sizes_list, resistors):
    """Tail node that each calibration size's replica holds, per corner."""
    entries = [item(sizes, replace(REPLICA, set_ohm=value)) for sizes, value in zip(sizes_list, resistors)]
    table = {}
    for corner in CORNERS:
        for sizes, entry in zip(sizes_list, simulate(entries, corner, FOLDER / "set_points" / corner)):
            table.setdefault(sizes.tail_ua, {})[corner] = entry
    return table


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def candidates():
    found = []
    for (length, unit_w), units, follower_w, rl_ohm, tail_ua in itertools.product(
            PAIRS, UNIT_COUNTS, FOLLOWER_WIDTHS, LOAD_RESISTORS, TAILS_UA):
        found.append(make_sizes(unit_w, length, units, tail_ua, follower_w, FOLLOWER_L, rl_ohm))
    return found


def least(records, key):
    """Least value of key over the records; NaN if any record lacks it."""
    values = [entry.get(key, math.nan) for entry in records]
    if any(not _number(value) for value in values):
        return math.nan
    return min(values)


def greatest(records, key):
    values = [entry.get(key, math.nan) for entry in records]
    if any(not _number(value) for value in values):
        return math.nan
    return max(values)


def corner_misses(records):
    return [f"{entry['corner']}: {text}" for entry in records for text in misses(entry)]


def all_corner_misses(records):
    return [f"{entry['corner']}: {text}" for entry in records
            for text in misses(entry) + replica_misses(entry)]


def rank_key(sizes, records):
    # Candidates that keep the 10 dB aim at every screened corner of the
    # specification come first, then the least tail current, the least pair
    # gate area and the widest least input margin. A crossing must meet every
    # constraint but not the aim, because no candidate that passes the screen
    # keeps 10 dB at ss_lowrc_hot and at the specification's corners together.
    aim = least([entry for entry in records if entry["corner"] not in CROSSINGS], "gain_db") >= GAIN_AIM_DB
    return (not aim, sizes.tail_ua, round(sizes.pair_w * sizes.l, 6), -least(records, "input_margin_mv"))


def choose_gate(rows):
    """Gate pfet of the highest least bandwidth within the peaking limit; None if none keeps it."""
    flat = [row for row in rows if row["peaking_db"] <= PEAKING_MAX and _number(row["bw_min_hz"])]
    if not flat:
        return None
    return max(flat, key=lambda row: row["bw_min_hz"])


def gate_scan(sizes, replica):
    variants = [replace(sizes, gate_w=width, gate_l=length) for width, length in GATE_PFETS]
    results = [simulate([item(variant, replica) for variant in variants], corner,
                        FOLDER / "gate" / corner) for corner in CORNERS]
    rows = []
    for index, variant in enumerate(variants):
        group = [result[index] for result in results]
        rows.append({"gate_w": variant.gate_w, "gate_l": variant.gate_l,
                     "bw_min_hz": least(group, "bw_hz"), "peaking_db": greatest(group, "peaking_db"),
                     "gain_min_db": least(group, "gain_db")})
    return rows


def confirm(sizes, replica, name="confirm"):
    """Every corner of one size: the unit, the replica's loop and the VB scan."""
    entries = [item(sizes, replica), item(sizes, replica, "loop"), item(sizes, replica, "scan")]
    corners = []
    for corner in CORNERS:
        unit, loop, scan = simulate(entries, corner, FOLDER / name / corner)
        record = dict(unit)
        record.update({key: loop[key] for key in ("loop_gain_db", "unity_hz", "phase_margin_deg")})
        record.update(vb_low=scan["vb_low"], vb_high=scan["vb_high"])
        parts = {"vgs_load": unit["vgs_load"], "rl_ohm": unit["rl_corner_ohm"], "tail_v": unit["set_v"],
                 "vdsat_input": unit["vdsat_input"], "vdsat_tail": unit["vdsat_tail"]}
        record["budget"] = budget(sizes, corner, parts)
        corners.append(record)
    return corners


def study():
    sizes_list = candidates()
    tails = sorted({sizes.tail_ua for sizes in sizes_list})
    references = [make_sizes(tail_ua=tail, follower_l=FOLLOWER_L, **CALIBRATION) for tail in tails]
    resistors, history = calibrate(references)
    held = set_points(references, resistors)
    replica_of = lambda sizes: replace(REPLICA, set_ohm=resistors[tails.index(sizes.tail_ua)])

    # Screen at three corners with each tail node held where the replica of
    # its tail current holds it.
    results = [run_many("screen", corner, [item(sizes, None, "hold", held[sizes.tail_ua][corner]["tail_v"])
                                           for sizes in sizes_list]) for corner in SCREEN]
    screened = []
    for index, sizes in enumerate(sizes_list):
        group = [result[index] for result in results]
        screened.append({"sizes": sizes, "records": group, "misses": corner_misses(group)})
    passing = sorted((entry for entry in screened if not entry["misses"]),
                     key=lambda entry: rank_key(entry["sizes"], entry["records"]))

    # The best of the screen in rank order, at every corner with the replica.
    shortlist = passing[:CONFIRM_MAX]
    runs = [run_many("shortlist", corner, [item(entry["sizes"], replica_of(entry["sizes"]))
                                           for entry in shortlist]) for corner in CORNERS]
    for index, entry in enumerate(shortlist):
        entry["corners"] = [result[index] for result in runs]
        entry["misses_all"] = corner_misses(entry["corners"])
    confirmed = [entry for entry in shortlist if not entry["misses_all"]]
    result = {"calibration": {"tails": tails, "set_ohm": resistors, "history": history},
              "set_points": held, "screened": screened, "shortlist": shortlist, "chosen": None,
              "confirmed": False}
    if not shortlist:
        return result
    first = (confirmed or shortlist)[0]

    # The gate pfet sets the peaking and leaves the operating point alone.
    rows = gate_scan(first["sizes"], replica_of(first["sizes"]))
    gate = choose_gate(rows)
    sizes = first["sizes"]
    if gate is not None:
        sizes = replace(sizes, gate_w=gate["gate_w"], gate_l=gate["gate_l"])

    # Set resistor for the chosen size itself, then every corner.
    resistor, own = calibrate([sizes])
    replica = replace(REPLICA, set_ohm=resistor[0])
    corners = confirm(sizes, replica)
    result.update(gate_rows=rows, own_calibration=own, chosen=sizes, replica=replica,
                  corners=corners, final_misses=all_corner_misses(corners))
    result["confirmed"] = not result["final_misses"]
    return result


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _plain(value):
    if isinstance(value, (Sizes, Replica)):
        return _plain(asdict(value))
    if isinstance(value, dict):
        return {str(key): _plain(entry) for key, entry in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(entry) for entry in value]
    if isinstance(value, np.floating):
        return _plain(float(value))
    if isinstance(value, float) and not math.isfinite(value):
        return None
    return value


CORNER_HEADER = (f"{'corner':<9} {'VB V':>6} {'gain':>6} {'bw GHz':>6} {'peak':>5} {'tail':>6} {'input':>6} "
                 f"{'ratio':>6}")


def _corner_row(entry):
    return (f"{entry['corner']:<9} {entry['vb']:6.3f} {entry['gain_db']:6.2f} {entry['bw_hz'] / 1e9:6.2f} "
            f"{entry['peaking_db']:5.2f} {entry['tail_margin_mv']:6.0f} {entry['input_margin_mv']:6.0f} "
            f"{entry['ratio_db']:6.2f}")


def print_report(result):
    calibration = result["calibration"]
    print("set resistor at tt")
    for tail, first, second in zip(calibration["tails"], *calibration["history"]):
        print(f"  tail {tail:g} uA: {first['set_ohm']:.0f} ohm gives {first['tail_margin_mv']:.1f} mV, "
              f"{second['set_ohm']:.0f} ohm gives {second['tail_margin_mv']:.1f} mV")
    print(f"\n{'tail uA':>7} " + " ".join(f"{corner:>16}" for corner in CORNERS))
    for tail, corners in result["set_points"].items():
        print(f"{tail:7g} " + " ".join(f"{corners[corner]['tail_v']:7.3f} V {corners[corner]['tail_margin_mv']:4.0f} mV"
                                       for corner in CORNERS))

    print(f"\n{'candidate':<36} " + " ".join(f"{corner + ' dB':>11}" for corner in SCREEN)
          + f" {'input mV':>8} {'bw GHz':>6}  misses")
    for entry in result["screened"]:
        gains = " ".join(f"{record['gain_db']:11.2f}" for record in entry["records"])
        print(f"{entry['sizes'].name():<36} {gains} {least(entry['records'], 'input_margin_mv'):8.0f} "
              f"{least(entry['records'], 'bw_hz') / 1e9:6.2f}  {'; '.join(entry['misses']) or '-'}")

    print("\nshortlist in rank order, with the replica at every corner")
    for entry in result["shortlist"]:
        print(f"{entry['sizes'].name():<36} gain {least(entry['corners'], 'gain_db'):5.2f} dB, "
              f"input {least(entry['corners'], 'input_margin_mv'):4.0f} mV, "
              f"{'; '.join(entry['misses_all']) or 'passes'}")
    if result["chosen"] is None:
        print("\nno candidate passed the screen")
        return

    print(f"\n{'gate W/L':>10} {'bw min GHz':>10} {'peak dB':>8} {'gain min':>8}")
    for row in result["gate_rows"]:
        print(f"{row['gate_w']:>5g}/{row['gate_l']:<4g} {row['bw_min_hz'] / 1e9:10.2f} {row['peaking_db']:8.2f} "
              f"{row['gain_min_db']:8.2f}")

    state = "confirmed at every corner" if result["confirmed"] else "not confirmed"
    print(f"\nrecommended, {state}:\n  {result['chosen']}\n  {result['replica']}")
    print_corners(result["corners"])
    print(f"\nmisses at every corner: {'; '.join(result['final_misses']) or 'none'}")


def print_corners(corners):
    print(f"\n{CORNER_HEADER}")
    for entry in corners:
        print(_corner_row(entry))
    print(f"\n{'corner':<9} {'VT V':>6} {'TR V':>6} {'tail V':>6} {'budget mV':>11} {'window V':>11} "
          f"{'loop dB':>7} {'fu MHz':>6} {'PM':>4} {'dev mV':>6} {'I uA':>6}")
    for entry in corners:
        plan = entry["budget"]
        print(f"{entry['corner']:<9} {entry['set_v']:6.3f} {entry['replica_tail_v']:6.3f} {entry['tail_v']:6.3f} "
              f"{plan['tail_margin_mv']:5.0f} {plan['input_margin_mv']:5.0f} "
              f"{entry['vb_low']:5.3f}-{entry['vb_high']:5.3f} {entry['loop_gain_db']:7.1f} "
              f"{entry['unity_hz'] / 1e6:6.1f} {entry['phase_margin_deg']:4.0f} "
              f"{entry['replica_margin_mv']:6.0f} {entry['replica_ua']:6.1f}")
    print(f"\n{'corner':<9} {'VGS load':>8} {'RL drop':>7} {'VDS in':>6} {'tail V':>6} "
          f"{'VDSAT in':>8} {'VDSAT tail':>10} {'RL ohm':>7}")
    for entry in corners:
        drain = entry["budget"]["drain_v"]
        print(f"{entry['corner']:<9} {entry['vgs_load']:8.3f} {VDD - entry['vgs_load'] - drain:7.3f} "
              f"{drain - entry['set_v']:6.3f} {entry['set_v']:6.3f} {entry['vdsat_input']:8.3f} "
              f"{entry['vdsat_tail']:10.3f} {entry['rl_corner_ohm']:7.0f}")


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m kabcellkit.sizing.fgu")
    parser.add_argument("--write", action="store_true", help="write the chosen sizes to blocks/vga/fgu_sizes.toml")
    arguments = parser.parse_args(argv)
    result = study()
    print_report(result)

    committed = None
    try:
        committed = read_sizes()
    except ValueError as error:
        print(f"\ncommitted sizes: {error}")
    if committed is not None:
        sizes, replica = committed
        same = result["chosen"] is not None and (sizes, replica) == (result["chosen"], result["replica"])
        corners = result["corners"] if same else confirm(sizes, replica, "committed")
        failures = check_sizes(sizes, replica, {entry["corner"]: entry for entry in corners})
        result["committed"] = {"sizes": sizes, "replica": replica, "corners": corners, "failures": failures}
        print(f"\ncommitted sizes{', the recommendation,' if same else ''} at every corner")
        if not same:
            print(f"  {sizes}\n  {replica}")
            print_corners(corners)
        print(f"committed check: {'; '.join(failures) or 'holds'}")

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text(json.dumps(_plain(result), indent=2) + "\n")
    if arguments.write and result["chosen"] is not None:
        SIZES.write_text(sizes_toml(result["chosen"], result["replica"]))
        print(f"\nwrote {SIZES.relative_to(spice.ROOT)}")
    if result["chosen"] is not None:
        print(f"\n{replica_subckt(result['chosen'], result['replica'])}")


if __name__ == "__main__":
    main()

# ============================================================================
# block_op.py  Checked operating point and nodeset of the extracted block
# ============================================================================

import os
import re
import sys
from pathlib import Path

from kabcellkit import spice

ROOT       = spice.ROOT
INSTANCE   = "xvga"
SEED_RAW   = "seed.raw"
NODESET    = "nodeset.sp"

# The seed is the end of a transient with every source ramped up from zero
# over 1 us, the physical start-up, run to 3 us: ten times the bias start-up
# at ss_cold and eight Rb Cc of the couplings after the ramp. Its step is
# 2 ns because at 10 ns one mismatch sample (tt, sample 18) ended with a
# coupling's Rb string near 170 V, a false point of the poly resistor model.
OPTRAN     = "optran 0 0 0 2n 3u 1u"

# bias_ptat's circuit on the schematic cells, for the seed's reference
REFERENCE_DECK  = ROOT / "benches" / "bias_ptat.sp"
REFERENCE_CELLS = ("sequencer", "bias", "vb_replica")
SCHEMATICS      = ROOT / "build" / "spice"

# Each unit's tail is judged against the reference copy on the same VBN.
# The block's tails run 0.93 to 0.97 times the copy (drains at 0.23 to 0.33 V
# rather than 0.5 V), and a mismatch sample draws the block and the copy
# apart, with a tail sigma near 10 % and a VB or VBL sigma near 57 mV each.
# The bounds take about four sigma of that difference, so they pass every
# live sample and still refuse a tail at zero or VB at VSS.
TAIL_RATIO      = (0.6, 1.6)
BIAS_GAP_V      = 0.3
RAIL_MARGIN_V   = 0.3
COUPLING_GAP_V  = 0.005
FGU_GATES       = ("g1p", "g1n", "g3p", "g3n")        # biased at VB
VGU_GATES       = ("g2p", "g2n", "g4p", "g4n")        # biased at VCTRL

# A net that only capacitors, gates or resistor bodies reach gets this to
# ground, as its leakage
LEAK_OHM = 1e12
PLAIN_ELEMENTS = "crlvid"

MARK     = re.compile(r"^step (\S+)\s*$")
DONE     = "pass done"
STEPPING = re.compile(r"gmin stepping|source stepping|gmin step|source step|transient op", re.I)
FATAL    = re.compile(r"error|aborted|no convergence|singular matrix|timestep too small|"
                      r"pclm is not positive|could not find", re.I)


class OperatingPointError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def split_deck(text):
    """Title, circuit and control block of a bench deck."""
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise OperatingPointError("the deck has no title line")
    body = "\n".join(lines[1:])
    found = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", body, re.M | re.S | re.I)
    if not found:
        raise OperatingPointError("the deck has no .control block")
    circuit = body[:found.start()]
    return lines[0], circuit, found[0]


def compose(title, header, netlist, circuit, control, extra=()):
    """A run deck: title, the run's header and netlist, extra lines, the circuit and its control."""
    parts = [title, f".include {header}", f".include {netlist}", *extra, circuit.rstrip(), control.rstrip(), ".end"]
    return "\n".join(parts) + "\n"


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def check_log(log, steps):
    """Refuses a pass whose log shows a stepped or failed solve, or lacks any step or its end."""
    if not log or not log.strip():
        raise OperatingPointError("the log is empty")
    seen = []
    current = "before the first step"
    for line in log.splitlines():
        mark = MARK.match(line.strip())
        if mark:
            current = f"step {mark[1]}"
            seen.append(mark[1])
            continue
        if STEPPING.search(line):
            raise OperatingPointError(f"{current} fell back to stepping: {line.strip()}")
        if FATAL.search(line):
            raise OperatingPointError(f"{current} failed: {line.strip()}")
    expected = [str(step) for step in steps]
    if seen != expected:
        missing = [step for step in expected if step not in seen]
        detail = f"step {missing[0]} is missing" if missing else "the steps are out of order or repeated"
        raise OperatingPointError(f"the log does not hold steps {expected[0]} to {expected[-1]} in order: {detail}")
    if DONE not in (line.strip() for line in log.splitlines()):
        raise OperatingPointError("the log ends before the pass does")


def check_notes(log):
    """Refuses a deck's log that shows any stepped or failed solve, for benches without step markers."""
    if not log or not log.strip():
        raise OperatingPointError("the log is empty")
    for line in log.splitlines():
        if STEPPING.search(line):
            raise OperatingPointError(f"a solve fell back to stepping: {line.strip()}")
        if FATAL.search(line):
            raise OperatingPointError(f"a solve failed: {line.strip()}")


def main():
    """Checks the run.log of a deck bench in SIGNOFF_DIR, as its post script."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("block_op: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(folder) / "run.log"
    try:
        if not path.is_file():
            raise OperatingPointError(f"{path} is missing")
        check_notes(path.read_text(errors="replace"))
    except OperatingPointError as error:
        print(f"block_op: {error}", file=sys.stderr)
        return 1
    return 0


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def read_raw(path):
    """Every vector of a one-point ASCII raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise OperatingPointError(f"{path} is missing")
    text = path.read_text()
    if "Values:\n" not in text or "Variables:\n" not in text:
        raise OperatingPointError(f"{path} is not an ASCII raw file")
    head, values = text.split("Values:\n", 1)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not points or int(points[1]) != 1:
        raise OperatingPointError(f"{path} does not hold exactly one point")
    names = [line.split()[1] for line in head.split("Variables:\n", 1)[1].strip().splitlines()]
    words = values.split()
    if len(words) != len(names) + 1:
        raise OperatingPointError(f"{path} holds {len(words) - 1} values for {len(names)} vectors")
    try:
        numbers = [float(word) for word in words[1:]]
    except ValueError:
        raise OperatingPointError(f"{path} holds a value that is not a number") from None
    return dict(zip(names, numbers))


def nodeset(state):
    """A .nodeset line for every node voltage of the state, device-internal nodes left out."""
    lines = [f".nodeset {name}={value:.9g}" for name, value in state.items()
             if name.startswith("v(") and "#" not in name]
    if not lines:
        raise OperatingPointError("the operating point holds no node voltage")
    return "\n".join(lines) + "\n"


def subcircuits(text):
    """Ports and element lines of every subcircuit of a netlist, by lower-case name."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    found, current = {}, None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = found[words[1].lower()] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            current[1].append(words)
    return found


def flatten(netlist, top="vga"):
    """Every leaf element under the top cell, and the subcircuit and local name that owns each inner net.

    An element is its instance path, its model (or its letter for a plain
    element) and its nets, named by their path below the top cell.
    """
    cells = subcircuits(Path(netlist).read_text())
    if top not in cells:
        raise OperatingPointError(f"{netlist} holds no subcircuit {top}")
    elements, owners = [], {}

    def expand(name, nets, path):
        ports, lines = cells[name]
        mapping = {port.lower(): net for port, net in zip(ports, nets)}
        for words in lines:
            letter = words[0][0].lower()
            if letter == "x":
                position = max(index for index, word in enumerate(words) if "=" not in word)
                model, pins = words[position].lower(), words[1:position]
            elif letter in PLAIN_ELEMENTS:
                model, pins = letter, words[1:3]
            else:
                raise OperatingPointError(f"{netlist}: element {words[0]} of {name} is of no kind the check knows")
            found = []
            for pin in pins:
                key = pin.lower()
                net = mapping.get(key, "0" if key == "0" else f"{path}.{key}".lstrip("."))
                if key not in mapping and key != "0":
                    owners.setdefault(net, (name, pin))
                found.append(net)
            instance = f"{path}.{words[0]}".lower().lstrip(".")
            if model in cells:
                expand(model, found, instance)
            else:
                elements.append((instance, model, found))

    expand(top, [port.lower() for port in cells[top][0]], "")
    return elements, owners


def nfets(netlist):
    """Every nfet_01v8 of the block as its probe with drain, gate and source."""
    elements, _ = flatten(netlist)
    return [(f"@m.{INSTANCE}.{instance}.msky130_fd_pr__nfet_01v8[id]", *nets[:3])
            for instance, model, nets in elements if model == "sky130_fd_pr__nfet_01v8"]


def floating(netlist, top="vga"):
    """Inner nets with no DC path to a port of the top cell or to ground, by owner.

    Capacitors pass no DC, a MOS gate none to its channel and a poly
    resistor's body none to its ends, so a MiM plate cut off by a layout
    fault is found here.
    """
    elements, owners = flatten(netlist, top)
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for _, model, nets in elements:
        for net in nets:
            root(net)
        if model == "c" or "cap" in model:
            continue
        if "fet" in model:
            joined = [nets[0], *nets[2:]]
        elif "res" in model:
            joined = nets[:2]
        else:
            joined = nets
        for net in joined[1:]:
            parent[root(net)] = root(joined[0])

    fixed = {root(net) for net in parent if net not in owners}
    return sorted((owners[net] for net in parent if net in owners and root(net) not in fixed),
                  key=lambda owner: (owner[0], owner[1].lower()))


def with_leaks(netlist, folder):
    """The netlist, or a copy in the folder in which each floating net has 1 TOhm to ground; and those nets."""
    nets = floating(netlist)
    if not nets:
        return Path(netlist), []
    added = {}
    for number, (cell, net) in enumerate(nets):
        added.setdefault(cell, []).append(f"rleak{number} {net} 0 {LEAK_OHM:g}")
    lines, current = [], None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
        elif words and words[0].lower() == ".ends":
            lines += added.pop(current, [])
        lines.append(line)
    path = Path(folder) / f"leaky_{Path(netlist).name}"
    path.write_text("\n".join(lines) + "\n")
    return path, [f"{cell}/{net}" for cell, net in nets]


def tail_devices(netlist):
    """Every tail mirror device of the block by the VBN net that biases it.

    A tail device is an nfet_01v8 between VSS and a net other than its gate,
    with one of the bias cell's VBN nets on its gate; the bias cell's own
    diodes have their drain on that gate. Found by structure, it holds for
    the hierarchical schematic, the extraction and a faulted layout whose
    inner nets have lost their names. Extraction may swap drain and source,
    and the model reports id in the sense of conduction either way.
    """
    found = {}
    for probe, drain, gate, source in nfets(netlist):
        if not re.fullmatch(r"vbn\d", gate):
            continue
        for tail, other in ((drain, source), (source, drain)):
            if other == "vss" and tail not in (gate, "vss"):
                found.setdefault(gate, {}).setdefault(tail, []).append(probe)
    if not found:
        raise OperatingPointError(f"{netlist} holds no tail device")
    for gate, tails in found.items():
        if len(tails) != 1:
            raise OperatingPointError(f"{gate} biases more than one tail ({', '.join(sorted(tails))})")
    return {gate: next(iter(tails.values())) for gate, tails in sorted(found.items())}


def seed_control(devices):
    probes = " ".join(probe for units in devices.values() for probe in units)
    return "\n".join([
        ".control",
        "set filetype=ascii",
        OPTRAN,
        f"save all {probes}",
        "op",
        f"write {SEED_RAW}",
        ".endc",
    ])


def tails_ua(state, devices):
    """Each tail's current in uA by the VBN net that biases it."""
    found = {}
    for gate, probes in devices.items():
        total = 0.0
        for probe in probes:
            if f"i({probe})" not in state:
                raise OperatingPointError(f"the operating point lacks {probe}")
            total += state[f"i({probe})"]
        found[gate] = total * 1e6
    return found


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

def reference(header, folder):
    """Tails by VBN, VB and VBL of bias_ptat's circuit at the run's corner and seed."""
    title, circuit, control = split_deck(REFERENCE_DECK.read_text())
    cells = []
    for cell in REFERENCE_CELLS:
        path = SCHEMATICS / f"{cell}.spice"
        if not path.is_file():
            raise OperatingPointError(f"{path} is missing: run make netlists")
        cells.append(f".include {path}")
    text = "\n".join([title, f".include {header}", *cells, circuit.rstrip(), control, ".end"]) + "\n"
    try:
        log = spice.run(text, folder, "reference")
    except spice.SimulationError as error:
        raise OperatingPointError(f"the bias_ptat reference failed: {error}") from None
    return read_reference(log)


def read_reference(log):
    tails = re.findall(rf"^tail_ua\s*=\s*({spice.NUMBER})\s*$", log, re.M)
    if len(tails) != 4:
        raise OperatingPointError(f"the bias_ptat reference printed {len(tails)} tails, not 4")
    found = spice.figures(log, ["vb_v", "vbl_v"])
    return {"tails_ua": {f"vbn{index}": float(value) for index, value in enumerate(tails, start=1)},
            "vb": found["vb_v"], "vbl": found["vbl_v"]}


# ----------------------------------------------------------------------------
# Seed check
# ----------------------------------------------------------------------------

def node(state, name):
    key = f"v({INSTANCE}.{name})"
    if key not in state:
        raise OperatingPointError(f"the operating point lacks {key}")
    return state[key]


def seed_problems(state, tails, target, vdd, vctrl):
    """What is wrong with a seed, against bias_ptat's reference; empty for a live seed."""
    problems = []
    for name, value in state.items():
        if name.startswith("v(") and not -RAIL_MARGIN_V <= value <= vdd + RAIL_MARGIN_V:
            problems.append(f"{name} is {value:.4g} V, outside the supplies")

    low, high = TAIL_RATIO
    for gate, current in sorted(tails.items()):
        expected = target["tails_ua"].get(gate)
        if expected is None or expected <= 0:
            problems.append(f"bias_ptat gives no live tail on {gate}")
            continue
        ratio = current / expected
        if not low <= ratio <= high:
            problems.append(f"the tail on {gate} is {current:.1f} uA, {ratio:.2f} times bias_ptat's {expected:.1f} uA")

    for name in ("vb", "vbl"):
        value, expected = node(state, name), target[name]
        if abs(value - expected) > BIAS_GAP_V:
            problems.append(f"{name.upper()} is {value:.4f} V against bias_ptat's {expected:.4f} V")

    vb = node(state, "vb")
    for gates, bias, label in ((FGU_GATES, vb, "VB"), (VGU_GATES, vctrl, "VCTRL")):
        for gate in gates:
            gap = node(state, gate) - bias
            if abs(gap) > COUPLING_GAP_V:
                problems.append(f"{gate} is {gap * 1e3:.1f} mV from {label}")
    return problems


def check_seed(state, tails, target, vdd, vctrl):
    problems = seed_problems(state, tails, target, vdd, vctrl)
    if problems:
        raise OperatingPointError("the seed is not the live state: " + "; ".join(problems))


# ----------------------------------------------------------------------------
# Method
# ----------------------------------------------------------------------------

def seed(deck, header, netlist, folder, vdd):
    """Solves, checks and writes the nodeset of the deck's circuit; returns the nodeset's path.

    From the default first guess Newton fails on the block, and the stepping
    that follows can land on a false point (VB at 3.4 V, an Rb string near
    170 V), so the seed comes from the start-up transient alone and is still
    judged against bias_ptat.
    """
    folder = Path(folder)
    title, circuit, _ = split_deck(Path(deck).read_text())
    devices = tail_devices(netlist)
    text = compose(title, header, netlist, circuit, seed_control(devices))
    try:
        spice.run(text, folder, "seed")
    except spice.SimulationError as error:
        raise OperatingPointError(f"the seed failed: {error}") from None
    state = read_raw(folder / SEED_RAW)
    vctrl = state.get("v(vctrl)")
    if vctrl is None:
        raise OperatingPointError("the operating point lacks v(vctrl)")

    target = reference(header, folder / "reference")
    check_seed(state, tails_ua(state, devices), target, vdd, vctrl)
    path = folder / NODESET
    path.write_text(nodeset(state))
    return path


def sweep(deck, header, netlist, nodeset_path, folder, name, constants, steps):
    """Runs one pass of the deck from the nodeset and refuses it on any stepped or failed step."""
    title, circuit, control = split_deck(Path(deck).read_text())
    extra = [f".include {nodeset_path}", ".option reltol=1e-5"]
    extra += [f".csparam {key} = {value}" for key, value in constants.items()]
    text = compose(title, header, netlist, circuit, control, extra)
    failure = None
    try:
        log = spice.run(text, folder, name, ordered=True)
    except spice.SimulationError as error:
        failure = error
        saved = Path(folder) / f"{name}.log"
        log = saved.read_text() if saved.is_file() else ""

    # The log names the step that failed, so it is judged first.
    try:
        check_log(log, steps)
    except OperatingPointError as error:
        raise OperatingPointError(f"{name}: {error}") from None
    if failure:
        raise OperatingPointError(f"{name}: {failure}") from None
    return log


if __name__ == "__main__":
    sys.exit(main())

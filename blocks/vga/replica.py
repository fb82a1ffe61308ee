# ============================================================================
# replica.py  VB replica cell drawn from the FGU study's netlist
# ============================================================================

import re
from dataclasses import dataclass, replace

from kabcellkit.magic import Drawn, LayoutError, Rect, centre, stack
from kabcellkit.primitives import Mos, ResString
from kabcellkit.primitives.base import KIT, ParameterError
from kabcellkit.primitives.diffpair import MARGIN, TRACK
from kabcellkit.sizing import fgu

from .floorplan import (BAND, COLUMN_PITCH, EDGE_CLEAR, ROW_GAP, SIDE_GAP, VIA1, Floorplan, branch,
                        lanes, lengthen, reach, span)
from .rows import DeviceRow, gate_key

STUDY_PORTS = ["VB", "VDD", "VSS", "IREF"]
PORTS = STUDY_PORTS + ["ONB", "PCB", "PC", "ON"]

# With the bias cut, nothing drives VB, so a pull on ONB takes it to VSS.
PULL = "xpull VB ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1"

# While PC is high and the bias runs, more units of both output mirrors slew
# VB into the four couplings' capacitors. Source and sink grow together, so
# VB's operating point does not move when they switch off, and either signal
# opens both switches of a side, so the boost never meets the pull.
BOOST_UNITS = 7
BOOST = ([f"xbsrc{index} BP PM VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1"
          for index in range(1, BOOST_UNITS + 1)]
         + [f"xbsnk{index} BN NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1"
            for index in range(1, BOOST_UNITS + 1)]
         + ["xbpc BQ PCB BP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1",
            "xbonb VB ONB BQ VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1",
            "xbpcn BM PC BN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1",
            "xbon VB ON BM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1"]
         + [f"xcapb{index} VSS VB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1" for index in range(1, 4)])

# ----------------------------------------------------------------------------
# Drawing, internal units (5 nm)
# ----------------------------------------------------------------------------
DETOUR           = 200      # top end of a resistor chain, its column right of the strip

MOS_MODELS = {"sky130_fd_pr__nfet_01v8": "nfet_01v8", "sky130_fd_pr__pfet_01v8": "pfet_01v8"}
RESISTOR_MODEL = re.compile(r"sky130_fd_pr__(res_x?high_po)_(\d)p(\d\d)$")


# ----------------------------------------------------------------------------
# The study's netlist
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple             # D G S B of a transistor, A B body of a resistor
    model: str
    w: float                # um, the resistor's from its model name
    l: float

    @property
    def kind(self):
        if self.model in MOS_MODELS:
            return MOS_MODELS[self.model]
        return RESISTOR_MODEL.match(self.model)[1]

    @property
    def resistor(self):
        return self.model not in MOS_MODELS


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"unreadable value {text!r} in: {line}")
    if not value > 0:
        raise ValueError(f"value {text} is not positive in: {line}")
    return value


def parse_line(line):
    words = line.split()
    settings = {}
    while words and "=" in words[-1]:
        key, _, value = words.pop().partition("=")
        if key.lower() == "m":
            raise ValueError(f"a multiplier is not drawn: {line}")
        settings[key.lower()] = value
    if len(words) < 2:
        raise ValueError(f"unparsed line: {line}")
    name, model, nets = words[0], words[-1], tuple(words[1:-1])
    if not name.lower().startswith("x"):
        raise ValueError(f"not a subcircuit instance: {line}")
    if model in MOS_MODELS:
        if len(nets) != 4 or set(settings) != {"w", "l", "nf"}:
            raise ValueError(f"unparsed transistor line: {line}")
        if settings["nf"] != "1":
            raise ValueError(f"one finger per device is drawn, not nf={settings['nf']}: {line}")
        return Device(name, nets, model, number(settings["w"], line), number(settings["l"], line))
    found = RESISTOR_MODEL.match(model)
    if found:
        if len(nets) != 3 or set(settings) != {"l"}:
            raise ValueError(f"unparsed resistor line: {line}")
        return Device(name, nets, model, float(f"{found[2]}.{found[3]}"), number(settings["l"], line))
    raise ValueError(f"model {model} is not a kit transistor or poly resistor: {line}")


def parse(text):
    """Subcircuit name, ports and devices of one .subckt block of kit devices."""
    lines = [line.strip() for line in text.splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    if len(lines) < 3 or not lines[0].lower().startswith(".subckt "):
        raise ValueError("the text does not open with .subckt")
    header = lines[0].split()
    if len(header) < 3:
        raise ValueError(f"unparsed header: {lines[0]}")
    closing = lines[-1].split()
    if closing[0].lower() != ".ends" or closing[1:] not in ([], [header[1]]):
        raise ValueError(f"the subcircuit {header[1]} is not closed by .ends")
    devices = []
    for line in lines[1:-1]:
        if line.startswith((".", "+")):
            raise ValueError(f"unparsed line: {line}")
        devices.append(parse_line(line))
    names = [device.name.lower() for device in devices]
    doubles = sorted({name for name in names if names.count(name) > 1})
    if doubles:
        raise ValueError(f"device names used twice: {', '.join(doubles)}")
    return header[1], header[2:], devices


def committed(path=fgu.SIZES):
    """The committed FGU sizes and replica; a missing or garbled file fails."""
    return fgu.read_sizes(path)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

class VbReplica(Floorplan):
    """The FGU's VB replica: an nfet row, a MOS capacitor row, a pfet row and poly strings."""

    ports = PORTS

    def __init__(self, name="vb_replica", sizes=None, replica=None, kit=KIT):
        if sizes is None or replica is None:
            sizes, replica = committed()
        self.name = name
        self.kit = kit
        self.study = fgu.replica_subckt(sizes, replica)
        self.study_name, self.study_ports, self.devices = parse(self.study)
        if self.study_ports != STUDY_PORTS:
            raise ValueError(f"the study's ports {self.study_ports} are not {STUDY_PORTS}")
        self.pull = parse_line(PULL)
        self.boost = [parse_line(line) for line in BOOST]
        self.devices += [self.pull, *self.boost]

        # transistors by kind, MOS capacitors (drain on source) apart
        mos = [device for device in self.devices if not device.resistor]
        self.nfet_devices = [device for device in mos
                             if device.kind == "nfet_01v8" and device.nets[0] != device.nets[2]]
        self.cap_devices = [device for device in mos
                            if device.kind == "nfet_01v8" and device.nets[0] == device.nets[2]]
        self.pfet_devices = [device for device in mos if device.kind == "pfet_01v8"]
        self.ground = self.body(self.nfet_devices + self.cap_devices, "nfet")
        self.supply = self.body(self.pfet_devices, "pfet")
        self.nfets = self.row("nfets", self.nfet_devices, self.ground)
        self.caps = self.row("caps", self.cap_devices, self.ground)
        self.pfets = self.row("pfets", self.pfet_devices, self.supply)

        # resistors: a series chain, and one resistor from a node to ground
        # The study gives lengths to 1 nm. A string's segment goes on the 10 nm
        # grid that its generator needs, within 0.005 um of the study's.
        self.strings = {device.name: ResString(f"{name}_{device.name}", kit, device=device.kind,
                                               w=device.w, segment_l=round(device.l, 2), segments=1)
                        for device in self.devices if device.resistor}
        resistors = [device for device in self.devices if device.resistor]
        grounded = [device for device in resistors if self.ground in device.nets[:2]]
        if len(grounded) != 1:
            raise ValueError(f"{name}: the plan holds one resistor to {self.ground}, "
                             f"not {len(grounded)}")
        self.set_resistor = grounded[0]
        self.chain = self.series([device for device in resistors if device not in grounded])

    @staticmethod
    def body(devices, kind):
        bodies = {device.nets[3] for device in devices}
        if len(bodies) != 1:
            raise ValueError(f"the {kind} bodies are on {sorted(bodies)}, not on one net")
        return bodies.pop()

    def row(self, label, devices, ring_net):
        if not devices:
            raise ValueError(f"{self.name}: the study has no devices for the {label} row")
        parts = [(Mos(f"{self.name}_{device.name}", self.kit, device=device.kind, w=device.w, l=device.l),
                  dict(zip("DGS", device.nets[:3]))) for device in devices]
        return DeviceRow(f"{self.name}_{label}", parts, ring_net=ring_net, split=True)

    def series(self, resistors):
        """The resistors in series order, each one's B on the next one's A, the joints on nothing else."""
        if not resistors:
            raise ValueError(f"{self.name}: the study has no resistor chain")
        nexts = {device.nets[0]: device for device in resistors}
        ends = {device.nets[1] for device in resistors}
        starts = [device for device in resistors if device.nets[0] not in ends]
        if len(starts) != 1:
            raise ValueError(f"{self.name}: the resistors other than the set resistor are not one chain")
        chain = [starts[0]]
        while chain[-1].nets[1] in nexts and len(chain) <= len(resistors):
            chain.append(nexts[chain[-1].nets[1]])
        if len(chain) != len(resistors):
            raise ValueError(f"{self.name}: the resistors other than the set resistor are not one chain")
        for joint in (device.nets[1] for device in chain[:-1]):
            users = [device for device in self.devices if joint in device.nets]
            if len(users) != 2:
                raise ValueError(f"{self.name}: the chain's joint {joint} reaches other devices")
        return chain

    def check(self):
        for device in self.devices:
            if device.resistor:
                self.strings[device.name].check()
                if device.nets[2] != self.ground:
                    raise ParameterError(f"{self.name}: {device.name} sits on {device.nets[2]}, "
                                         f"not on the ring net {self.ground}")
        for row in (self.nfets, self.caps, self.pfets):
            for mos, _ in row.devices:
                mos.check()

    # ------------------------------------------------------------------------
    # Schematic
    # ------------------------------------------------------------------------

    def device_line(self, device):
        nets = " ".join(device.nets)
        if device.resistor:
            return f"{device.name} {nets} {self.strings[device.name].name}"
        return f"{device.name} {nets} {device.model} w={device.w:g} l={device.l:g} nf=1"

    def spice(self):
        self.check()
        devices = {device.name: device for device in self.devices}
        lines = [f"* {self.name}: FGU VB replica from the sizing study's {self.study_name}",
                 f".subckt {self.name} {' '.join(PORTS)}"]
        for line in self.study.splitlines():
            words = line.split()
            if not words or words[0].lower() in (".subckt", ".ends"):
                continue
            lines.append(line if line.startswith("*") else self.device_line(devices[words[0]]))
        lines += ["* power-down", self.device_line(self.pull),
                  "* boost while PC is high", *(self.device_line(device) for device in self.boost),
                  f".ends {self.name}"]
        parts = [self.strings[device.name].spice() for device in self.devices if device.resistor]
        return "".join(parts) + "\n".join(lines) + "\n"

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    @staticmethod
    def keys(row):
        """Pin names of each net's tracks in a row."""
        found = {}
        drains = row.nets("SD")
        for net in drains:
            found.setdefault(net, []).append(net)
        for net in row.nets("G"):
            found.setdefault(net, []).append(gate_key(net) if net in drains else net)
        return found

    def links(self):
        """Groups of row tracks that one met3 column joins, as (net, [(row, key)])."""
        rows = {"nfets": self.nfets, "caps": self.caps, "pfets": self.pfets}
        keys = {label: self.keys(row) for label, row in rows.items()}
        resistor_nets = {net for device in self.devices if device.resistor
                         for net in device.nets[:2]} - {self.ground}
        groups = []
        for net in dict.fromkeys(net for found in keys.values() for net in found):
            if net in resistor_nets:
                continue
            present = [label for label in rows if net in keys[label]]
            own = [label for label in present if rows[label].ring_net == net]
            if own:
                # the rings carry the net; a row of another ring joins one that carries it
                others = [label for label in present if label not in own]
                if not others:
                    continue
                anchor = "pfets" if "pfets" in own else "nfets" if "nfets" in own else own[0]
                present = others + [anchor]
            lower = [label for label in present if label != "pfets"]
            if "pfets" in present and lower:
                pairs = [[label, "pfets"] for label in lower]
            elif len(present) == 1 and len(keys[present[0]][net]) > 1:
                pairs = [present]
            elif len(present) == 1:
                continue
            else:
                raise LayoutError(f"{self.name}: net {net} joins {' and '.join(present)}, "
                                  "which no column reaches")
            for pair in pairs:
                groups.append((net, [(label, key) for label in pair for key in keys[label][net]]))
        return groups

    def check_resistor_nets(self):
        keys = {label: self.keys(row) for label, row in
                (("nfets", self.nfets), ("caps", self.caps), ("pfets", self.pfets))}
        for net in (self.chain[0].nets[0], self.chain[-1].nets[1]):
            if net in keys["pfets"] or net in keys["caps"] or net not in keys["nfets"]:
                raise LayoutError(f"{self.name}: the chain's end {net} must reach the nfet row alone")
        node = next(net for net in self.set_resistor.nets[:2] if net != self.ground)
        if node in keys["nfets"] or node in keys["caps"] or node not in keys["pfets"]:
            raise LayoutError(f"{self.name}: the set resistor's node {node} must reach the pfet row alone")
        return node

    def draw(self, tcl):
        self.check()
        node = self.check_resistor_nets()
        groups = self.links()

        # upper level: the chain at the left, the pfet row beside it
        strings = [self.strings[device.name] for device in self.chain]
        pfet_x = max(self.measure(string).width for string in strings) + SIDE_GAP

        # the nfet row reaches far enough under the pfet row for its columns
        self.nfets.width = self.pfets.width = 0
        count = sum(1 for _, pins in groups if "nfets" in {label for label, _ in pins})
        first_track = pfet_x + BAND + MARGIN
        self.nfets.width = first_track - BAND + 2 * EDGE_CLEAR + max(count - 1, 0) * COLUMN_PITCH + MARGIN
        nfet_box = self.measure(self.nfets)
        upper_y = nfet_box.height + ROW_GAP

        # The capacitor row stands on the pfet row, so the cell grows up and
        # not along the band, which the bias's height leaves free.
        pfet_box = self.measure(self.pfets)
        cap_box = self.measure(self.caps)
        cap_y = upper_y + pfet_box.height + ROW_GAP
        gap_x = max(nfet_box.width, cap_box.width, pfet_x + pfet_box.width) + SIDE_GAP // 2
        set_x = gap_x + SIDE_GAP // 2

        # blocks
        nfets = self.place(tcl, self.nfets, 0, 0)
        pfets = self.place(tcl, self.pfets, pfet_x, upper_y)
        caps = self.place(tcl, self.caps, 0, cap_y)
        chain = []
        y = upper_y
        for string in strings:
            chain.append(self.place(tcl, string, 0, y))
            y = chain[-1].outer.y1 + ROW_GAP
        setting = self.place(tcl, self.strings[self.set_resistor.name], set_x, 0)
        drawn = {"nfets": nfets, "caps": caps, "pfets": pfets}

        # chain joints straight up on met2
        for lower, upper in zip(chain, chain[1:]):
            _, top = lower.pins["B"]
            _, bottom = upper.pins["A"]
            if (top.x0, top.x1) != (bottom.x0, bottom.x1):
                raise LayoutError(f"{self.name}: the chain's strings are not aligned")
            tcl.paint("metal2", Rect(top.x0, top.y0, top.x1, bottom.y1))

        # columns: the chain's ends, the set node in the gap, then the rows' nets
        first, last = self.chain[0].nets[0], self.chain[-1].nets[1]
        low_end = chain[0].pins["A"]
        high_x = centre(chain[-1].pins["B"][1])[0] + DETOUR
        high_end = branch(tcl, chain[-1].pins["B"], high_x)
        set_end = "A" if self.set_resistor.nets[0] == node else "B"
        node_pin = branch(tcl, setting.pins[set_end], gap_x)
        fixed = [(first, [low_end] + self.track_pins(nfets, first), centre(low_end[1])[0]),
                 (last, [high_end] + self.track_pins(nfets, last), high_x),
                 (node, [node_pin] + [lengthen(tcl, pin, gap_x) for pin in self.track_pins(pfets, node)],
                  gap_x)]
        free = [(net, [drawn[label].pins[key] for label, key in pins], None) for net, pins in groups]
        self.route(tcl, fixed + free)

        # grounded end of the set resistor to its own ring
        ground_end = "B" if set_end == "A" else "A"
        self.tie(tcl, setting, ground_end)

        # ground rings: bridges up the chain to the capacitors, a link to the set resistor
        self.bridge(tcl, nfets, chain[0])
        rings = chain + [caps]
        for lower, upper in zip(rings, rings[1:]):
            self.bridge(tcl, lower, upper)
        self.link(tcl, nfets, setting)

        blocks = [nfets, caps, pfets, setting, *chain]
        outer = Rect(min(block.outer.x0 for block in blocks), min(block.outer.y0 for block in blocks),
                     max(block.outer.x1 for block in blocks), max(block.outer.y1 for block in blocks))
        pins = {"VB": pfets.pins["VB"], "VDD": pfets.pins[self.supply], "VSS": nfets.pins[self.ground],
                "IREF": nfets.pins["IREF"], "ONB": nfets.pins["ONB"],
                "PCB": pfets.pins["PCB"], "PC": nfets.pins["PC"], "ON": nfets.pins["ON"]}
        return Drawn(outer, pins)

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------

    @staticmethod
    def track_pins(drawn, net):
        return [drawn.pins[key] for key in (net, gate_key(net)) if key in drawn.pins]

    @staticmethod
    def tie(tcl, drawn, end):
        """An upright end pin run on met2 to the nearer band of its string's ring, with a via."""
        _, strip = drawn.pins[end]
        x = centre(strip)[0]
        if end == "B":
            y = drawn.outer.y1 - BAND // 2
            tcl.paint("metal2", Rect(strip.x0, strip.y0, strip.x1, y + TRACK // 2))
        else:
            y = drawn.outer.y0 + BAND // 2
            tcl.paint("metal2", Rect(strip.x0, y - TRACK // 2, strip.x1, strip.y1))
        tcl.paint("via1", Rect.centred(x, y, VIA1, VIA1))

# ============================================================================
# sequencer.py  Precharge timer and bias enable from EN
# ============================================================================

from kabcellkit.magic import Drawn, LayoutError, Rect, centre
from kabcellkit.primitives import Gate, Mos, ResString
from kabcellkit.primitives.base import KIT
from kabcellkit.primitives.diffpair import TRACK
from kabcellkit.primitives.guardring import NWELL_ENCLOSURE

from .floorplan import BAND, ROW_GAP, SIDE_GAP, VIA1, Floorplan, branch, lanes, lengthen, reach, span
from .rows import DeviceRow

# ----------------------------------------------------------------------------
# Sizes, um
# ----------------------------------------------------------------------------
DELAY_SEGMENT_L  = 40.0     # res_high_po 0.35 um, ten segments, about 408 kOhm
DELAY_SEGMENTS   = 10
CAP_W            = 10.0     # pfet gate on D, channel at VDD, inverted while D is low
CAP_L            = 10.0
CAP_UNITS        = 5
RESET_W          = 1.0      # discharges D in about 10 ns
RESET_L          = 0.15

# ONR falls once EN is low and D is below the first inverter's threshold.
# ONBR then clears D to VSS within a few nanoseconds, while the bias sees the
# cut only through an RC of about 5 ns, so every pulse that cuts the bias
# restarts from an empty D with a whole Tpc.
CLEAR_W          = 2.0
CLEAR_L          = 0.15
CUT_SEGMENT_L    = 20.0     # res_high_po 0.35 um, one segment, about 20 kOhm
CUT_CAP_W        = 10.0     # nfet gate on X
CUT_CAP_L        = 10.0

# The first inverter sees the slow ramp on D, so its long channel keeps the
# crowbar current to about 1 uA.
SLOW_INVERTER    = dict(wn=0.42, wp=0.42, l=0.5)
INVERTER         = dict(wn=0.42, wp=0.84, l=0.15)
NAND             = dict(wn=0.84, wp=0.84, l=0.15)

PORTS = ["EN", "PC", "PCB", "ON", "ONB", "VDD", "VSS"]

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
# The first COLUMN_GATES gates stand in one column, bottom first, beside the
# delay string. The others stand over the reset row in a second column,
# under the cut string. The capacitors are drawn in rows of CAP_ROWS units,
# the cut capacitor at the left of the top row, so that the cell is no
# taller than the string.
STACK        = ["id1", "ien", "id2", "non", "npc", "ipc", "ion", "icut", "ionr"]
COLUMN_GATES = 7
CAP_ROWS     = (2, 2, 1)

# Gate instances: name, kind, sizes, inputs, output
GATES = [
    ("ien", "inv",   INVERTER,      ("EN",),        "ENB"),
    ("id1", "inv",   SLOW_INVERTER, ("D",),         "DB"),
    ("id2", "inv",   INVERTER,      ("DB",),        "DD"),
    ("npc", "nand2", NAND,          ("EN", "DD"),   "PC"),
    ("ipc", "inv",   INVERTER,      ("PC",),        "PCB"),
    ("non", "nand2", NAND,          ("ENB", "DB"),  "ONR"),
    ("ionr", "inv",  INVERTER,      ("ONR",),       "ONBR"),
    ("icut", "inv",  SLOW_INVERTER, ("X",),         "ON"),
    ("ion", "inv",   INVERTER,      ("ON",),        "ONB"),
]


class Sequencer(Floorplan):
    """PC high while EN is low and for Tpc after it rises; ON high until D is discharged."""

    ports = PORTS

    def __init__(self, name="sequencer", kit=KIT):
        self.name = name
        self.kit = kit
        self.gates = [(Gate(f"{name}_{label}", kit, kind=kind, **sizes), inputs, output)
                      for label, kind, sizes, inputs, output in GATES]
        self.delay = ResString(f"{name}_rd", kit, device="res_high_po", w=0.35,
                               segment_l=DELAY_SEGMENT_L, segments=DELAY_SEGMENTS)
        self.cut = ResString(f"{name}_rx", kit, device="res_high_po", w=0.35,
                             segment_l=CUT_SEGMENT_L, segments=1)
        self.cut_cap = DeviceRow(f"{name}_cut_cap", [
            (Mos(f"{name}_mcx", kit, device="nfet_01v8", w=CUT_CAP_W, l=CUT_CAP_L),
             {"D": "VSS", "G": "X", "S": "VSS"}),
        ], ring_net="VSS")
        self.caps = DeviceRow(f"{name}_caps", [
            (Mos(f"{name}_mc{index}", kit, device="pfet_01v8", w=CAP_W, l=CAP_L),
             {"D": "VDD", "G": "D", "S": "VDD"})
            for index in range(1, CAP_UNITS + 1)
        ], ring_net="VDD")
        self.reset = DeviceRow(f"{name}_reset", [
            (Mos(f"{name}_mrst", kit, device="nfet_01v8", w=RESET_W, l=RESET_L),
             {"D": "D", "G": "ENB", "S": "VSS"}),
            (Mos(f"{name}_mclr", kit, device="nfet_01v8", w=CLEAR_W, l=CLEAR_L),
             {"D": "D", "G": "ONBR", "S": "VSS"}),
        ], ring_net="VSS")

    def check(self):
        self.delay.check()
        self.cut.check()
        for gate, _, _ in self.gates:
            gate.check()
        for row in (self.caps, self.reset, self.cut_cap):
            for mos, _ in row.devices:
                mos.check()

    # ------------------------------------------------------------------------
    # Schematic
    # ------------------------------------------------------------------------

    def spice(self):
        self.check()
        instances = [f"X{gate.name.split('_', 1)[1].upper()} {' '.join(inputs)} {output} VDD VSS {gate.name}"
                     for gate, inputs, output in self.gates]
        lines = [f"* {self.name}: precharge timer and bias enable",
                 f".subckt {self.name} {' '.join(PORTS)}",
                 f"XRD EN D VSS {self.delay.name}",
                 f"XRX ONBR X VSS {self.cut.name}",
                 *self.caps.spice_lines(),
                 *self.cut_cap.spice_lines(),
                 *self.reset.spice_lines(),
                 *instances,
                 f".ends {self.name}"]
        parts = [self.delay.spice(), self.cut.spice(), *(gate.spice() for gate, _, _ in self.gates)]
        return "".join(parts) + "\n".join(lines) + "\n"

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def labelled(self):
        """Each gate with its input and output nets, by its label in GATES."""
        return {label: entry for (label, *_), entry in zip(GATES, self.gates)}

    def cap_rows(self):
        if sum(CAP_ROWS) != len(self.caps.devices):
            raise LayoutError(f"{self.name}: rows of {CAP_ROWS} units do not hold "
                              f"{len(self.caps.devices)} capacitors")
        rows, start = [], 0
        for number, count in enumerate(CAP_ROWS, 1):
            rows.append(DeviceRow(f"{self.caps.name}{number}", self.caps.devices[start:start + count],
                                  ring_net=self.caps.ring_net))
            start += count
        return rows

    def draw(self, tcl):
        self.check()
        labelled = self.labelled()
        if sorted(labelled) != sorted(STACK):
            raise LayoutError(f"{self.name}: the gate column {STACK} does not hold the gates {sorted(labelled)}")

        # the string at the left, the gates right-aligned beside it
        string = self.place(tcl, self.delay, 0, 0)
        column = STACK[:COLUMN_GATES]
        column_right = (string.outer.x1 + SIDE_GAP
                        + max(self.measure(labelled[label][0]).width for label in column))
        gates = {}
        y = 0
        for label in column:
            gate = labelled[label][0]
            gates[label] = self.place(tcl, gate, column_right - self.measure(gate).width, y)
            y = gates[label].outer.y1 + ROW_GAP

        # second column: reset row, the cut gates, the cut string
        middle_x = column_right + SIDE_GAP
        middle_right = middle_x + max(self.measure(labelled[label][0]).width for label in STACK[COLUMN_GATES:])
        reset = self.place(tcl, self.reset, middle_x, 0)
        y = reset.outer.y1 + ROW_GAP
        for label in STACK[COLUMN_GATES:]:
            gate = labelled[label][0]
            gates[label] = self.place(tcl, gate, middle_right - self.measure(gate).width, y)
            y = gates[label].outer.y1 + ROW_GAP
        cut = self.place(tcl, self.cut, middle_x, y)

        # capacitor rows at the right, the cut capacitor first in the top row
        region_x = middle_right + SIDE_GAP
        caps = []
        y = 0
        for number, row in enumerate(self.cap_rows()):
            x = region_x
            if number == len(CAP_ROWS) - 1:
                cut_cap = self.place(tcl, self.cut_cap, region_x, y)
                x = cut_cap.outer.x1 + SIDE_GAP
            caps.append(self.place(tcl, row, x, y))
            y = caps[-1].outer.y1 + ROW_GAP
        blocks = [string, reset, cut, cut_cap, *gates.values(), *caps]
        outer = Rect(min(block.outer.x0 for block in blocks), min(block.outer.y0 for block in blocks),
                     max(block.outer.x1 for block in blocks), max(block.outer.y1 for block in blocks))
        if outer.y1 > string.outer.y1:
            raise LayoutError(f"{self.name}: the gates or capacitors stand above the delay string")

        self.wire_delay(tcl, string, gates, reset, caps, column_right + SIDE_GAP // 2,
                        middle_right + SIDE_GAP // 2)
        self.wire_gates(tcl, string, gates, reset)
        self.wire_cut(tcl, gates, reset, cut, cut_cap, middle_x, middle_right)
        self.wire_supplies(tcl, string, gates, reset, cut, cut_cap, caps, column_right, middle_right, region_x)

        pins = {"EN": gates["ien"].pins["A"], "PC": gates["npc"].pins["Y"], "PCB": gates["ipc"].pins["Y"],
                "ON": gates["icut"].pins["Y"], "ONB": gates["ion"].pins["Y"],
                "VDD": caps[-1].pins["VDD"], "VSS": string.pins["VSS"]}
        return Drawn(outer, pins)

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------

    def wire_delay(self, tcl, string, gates, reset, caps, x, right_x):
        """D from the string's B end to the first inverter and the reset row on a column at x,
        then along the reset's track to a column at right_x that takes the capacitors."""
        _, end = string.pins["B"]
        end_x, end_y = centre(end)
        stub_x = string.outer.x1 + SIDE_GAP // 2
        inverter = lengthen(tcl, gates["id1"].pins["A"], stub_x)
        tcl.paint("metal2", Rect(end_x - TRACK // 2, end_y - TRACK // 2, stub_x + TRACK // 2, end_y + TRACK // 2))
        tcl.paint("metal2", Rect(stub_x - TRACK // 2, end_y - TRACK // 2, stub_x + TRACK // 2,
                                 inverter[1].y1))
        track = lengthen(tcl, lengthen(tcl, reset.pins["D"], x), right_x)
        self.trunk(tcl, "D", [lengthen(tcl, inverter, x), track], x)

        # the rows that reach the reset's column, then the rest from the row below
        near = [row for row in caps if row.outer.x0 - SIDE_GAP < right_x]
        self.trunk(tcl, "D", [track] + [lengthen(tcl, row.pins["D"], right_x) for row in near], right_x)
        for row in caps:
            if row in near:
                continue
            below = max((other for other in near if other.outer.y1 <= row.outer.y0), key=lambda other: other.outer.y1)
            low, high = reach(row.pins["D"])
            self.trunk(tcl, "D", [below.pins["D"], row.pins["D"]], (low + high) // 2)

    def wire_gates(self, tcl, string, gates, reset):
        # EN up a column over the string from its A end
        _, end = string.pins["A"]
        x = centre(end)[0]
        labelled = self.labelled()
        column = STACK[:COLUMN_GATES]
        inputs = [(label, pin) for label in column for pin, net in zip("AB", labelled[label][1]) if net == "EN"]
        self.trunk(tcl, "EN", [string.pins["A"]] + [lengthen(tcl, gates[label].pins[pin], x)
                                                    for label, pin in inputs], x)

        # the other nets of the column on columns over it, ENB on to the reset gate
        nets = {}
        for label in column:
            _, names, output = labelled[label]
            for pin, net in (*zip("AB", names), ("Y", output)):
                if net not in ("EN", "D"):
                    nets.setdefault(net, []).append(gates[label].pins[pin])
        extra = {"ENB": reset.pins["ENB"]}
        columns = [(net, pins) for net, pins in nets.items() if len(pins) > 1 or net in extra]
        requests = []
        for net, pins in columns:
            ranges = [reach(pin) for pin in pins]
            heights = span(pins + ([extra[net]] if net in extra else []))
            requests.append((max(r[0] for r in ranges), min(r[1] for r in ranges), *heights))
        for (net, pins), x in zip(columns, lanes(requests)):
            if net in extra:
                pins = pins + [lengthen(tcl, extra[net], x)]
            self.trunk(tcl, net, pins, x)

    def wire_cut(self, tcl, gates, reset, cut, cut_cap, middle_x, middle_right):
        """The cut gates' nets on columns over the second column; the column gates' pins run on
        to them, and X meets the cut string's B end on met2 straight from the capacitor."""
        _, top = cut.pins["B"]
        x_cut = centre(top)[0]
        lengthen(tcl, cut_cap.pins["X"], x_cut)
        nets = {
            "X":    ([cut.pins["B"]], [gates["icut"].pins["A"]]),
            "ONBR": ([gates["ionr"].pins["Y"]], [reset.pins["ONBR"]]),
            "ON":   ([gates["icut"].pins["Y"]], [gates["ion"].pins["A"]]),
            "ONR":  ([gates["ionr"].pins["A"]], [gates["non"].pins["Y"]]),
        }
        requests = []
        for net, (fixed, _) in nets.items():
            ranges = [reach(pin) for pin in fixed]
            heights = span(fixed + nets[net][1] + ([cut.pins["A"]] if net == "ONBR" else []))
            requests.append((max(r[0] for r in ranges), min(r[1] for r in ranges), *heights))
        for (net, (fixed, free)), x in zip(nets.items(), lanes(requests)):
            pins = fixed + [lengthen(tcl, pin, x) for pin in free]
            if net == "ONBR":
                pins.append(branch(tcl, cut.pins["A"], x))
            self.trunk(tcl, net, pins, x)

    def wire_supplies(self, tcl, string, gates, reset, cut, cut_cap, caps, column_right, middle_right, region_x):
        stack = [gates[label] for label in STACK[:COLUMN_GATES]]
        second = [gates[label] for label in STACK[COLUMN_GATES:]]

        # VSS links from the string's ring to each gate of the column
        for gate in stack:
            self.link(tcl, string, gate)

        # The reset's ring stands between n-tap rings, so its VSS runs to the
        # string's ring on met2 along the bottom bands.
        if reset.outer.y0 != string.outer.y0:
            raise LayoutError(f"{self.name}: the reset row does not stand on the string's bottom band")
        y = string.outer.y0 + BAND // 2
        ends = (string.outer.x1 - BAND // 2, reset.outer.x0 + BAND // 2)
        tcl.paint("metal2", Rect(ends[0] - TRACK // 2, y - TRACK // 2, ends[1] + TRACK // 2, y + TRACK // 2))
        for x in ends:
            tcl.paint("via1", Rect.centred(x, y, VIA1, VIA1))

        # VSS up the second column to the cut string, across to the cut capacitor
        rings = [reset, *second, cut]
        for lower, upper in zip(rings, rings[1:]):
            self.bridge(tcl, lower, upper)
        self.link(tcl, cut, cut_cap)

        # VDD up the gate columns and the capacitor rows, wells merged
        for right, gates_up in ((column_right, stack), (middle_right, second)):
            for lower, upper in zip(gates_up, gates_up[1:]):
                tcl.paint("metal1", Rect(right - 4 * BAND, lower.outer.y1 - BAND, right, upper.outer.y0 + BAND))
                left = max(lower.pins["VDD"][1].x0, upper.pins["VDD"][1].x0) - NWELL_ENCLOSURE
                tcl.paint("nwell", Rect(left, lower.outer.y1, right + NWELL_ENCLOSURE, upper.outer.y0))
        for lower, upper in zip(caps, caps[1:]):
            self.bridge(tcl, lower, upper)
            tcl.paint("nwell", Rect(max(lower.outer.x0, upper.outer.x0) - NWELL_ENCLOSURE, lower.outer.y1,
                                    min(lower.outer.x1, upper.outer.x1) + NWELL_ENCLOSURE, upper.outer.y0))

        # the second column's gates join the capacitor rows that face them
        facing = [row for row in caps if row.outer.x0 == region_x]
        pairs = [(gate, row) for gate in second for row in facing
                 if row.outer.y0 <= gate.outer.y0 and gate.outer.y0 + BAND <= row.outer.y1]
        if not pairs:
            raise LayoutError(f"{self.name}: no gate faces the capacitor rows")
        self.link(tcl, *pairs[0])
        tcl.paint("nwell", Rect(middle_right, second[0].outer.y0 - NWELL_ENCLOSURE,
                                region_x, second[-1].outer.y1 + NWELL_ENCLOSURE))

        # The reset row parts the gate column from the capacitors, so their
        # VDD crosses on met2 in the gap above it, ring band to ring band.
        y = (reset.outer.y1 + second[0].outer.y0) // 2
        beside = [gate for gate in stack if gate.outer.y0 + BAND <= y <= gate.outer.y1 - BAND]
        rows = [row for row in facing if row.outer.y0 + BAND <= y <= row.outer.y1 - BAND]
        if not beside or not rows:
            raise LayoutError(f"{self.name}: no VDD rings face each other across the reset row")
        ends = (column_right - BAND // 2, region_x + BAND // 2)
        tcl.paint("metal2", Rect(ends[0] - TRACK // 2, y - TRACK // 2, ends[1] + TRACK // 2, y + TRACK // 2))
        for x in ends:
            tcl.paint("via1", Rect.centred(x, y, VIA1, VIA1))

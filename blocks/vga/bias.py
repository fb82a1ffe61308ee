# ============================================================================
# bias.py  PTAT bias: core, start-up, tail references, VBL and power-down
# ============================================================================

from kabcellkit.magic import Drawn, LayoutError, Rect, centre, stack, wire
from kabcellkit.primitives import DiffPair, Mirror, Mos, PnpArray, ResString
from kabcellkit.primitives.base import KIT, ParameterError

from .floorplan import (BAND, HALF_TRACK, ROW_GAP, SIDE_GAP, VIA1, Floorplan, branch, lanes, lengthen,
                        reach, span)
from .rows import DeviceRow, device_line, gate_key

# ----------------------------------------------------------------------------
# Sizes, um
# ----------------------------------------------------------------------------
# The core's pfets are long so that their mismatch, not the amplifier's
# offset, sets the spread of the PTAT current; the output mirror copies PO.
CORE_W           = 24.0     # core mirror unit
CORE_L           = 4.0
CORE_UNITS       = {"E1": 2, "RT": 1, "VBL": 1, "NX": 1}
PAIR_W           = 14.0     # nfet input pair, units per side
PAIR_L           = 2.0
PAIR_UNITS       = 4
LOAD_W           = 12.0     # pfet loads, ND the diode
LOAD_L           = 2.0
AMP_TAIL_W       = 16.0     # amplifier tail and its diode NB
AMP_TAIL_L       = 2.0
FEED_W           = 6.0      # pfets from PG that feed NB
FEED_L           = 1.0
FEEDS            = 4
NX_W             = 8.0      # nfet mirror from NX to PO
NX_L             = 8.0
OUTPUT_W         = 6.0      # pfet output mirror, PO the diode
OUTPUT_L         = 3.0
OUTPUT_ROWS      = 4
TAIL_UNIT_W      = 4.0      # one unit of the block's tail mirrors, as its reference diode
TAIL_UNIT_L      = 0.5
SWITCH_W         = 0.42     # power-down pulls
SWITCH_L         = 0.5

# A pfet capacitor on PG moves the loop's dominant pole down, so that the
# pair's gates on E1 and RT and the loads' gates on ND leave it settling.
CAPACITOR_W      = 20.0
CAPACITOR_L      = 10.0

# The kick pulls PG down hard enough to start the core at ss_cold; the sense
# releases it once NB carries the amplifier's tail.
STARTUP_PULLUP   = (0.42, 8.0)
STARTUP_SENSE    = (1.0, 1.0)
STARTUP_KICK     = (2.0, 1.0)

# Every resistor is a 26.6 um segment of res_high_po 1.41 um. R1 is one
# segment and R2 seven, so VBL = VBE + 7 x delta-VBE holds its ratio at every
# corner.
RES_W            = 1.41
SEGMENT_L        = 26.6
R1_SEGMENTS      = 1
R2_SEGMENTS      = 7

TAIL_REFERENCES  = 4        # VBN1 to VBN4, one per unit tail
REFERENCE_UNITS  = 8        # output mirror units per tail reference
IREF_UNITS       = 4
PO_UNITS         = 4
DIODES           = 2        # reference diodes per tail

PORTS = ["VDD", "VSS", "ON", "ONB", "VBN1", "VBN2", "VBN3", "VBN4", "IREF", "VBL"]


class Bias(Floorplan):
    """PTAT core on a 1:8 PnpArray with the tail references, VBL and power-down."""

    ports = PORTS

    def __init__(self, name="bias", kit=KIT):
        self.name = name
        self.kit = kit
        references = [f"VBN{index}" for index in range(1, TAIL_REFERENCES + 1)]

        def mos(label, device, w, l):
            return Mos(f"{name}_{label}", kit, device=device, w=w, l=l)

        def switch(label, device):
            return mos(label, device, SWITCH_W, SWITCH_L)

        # matched groups, each in its own ring
        self.core = Mirror(f"{name}_core", kit, device="pfet_01v8", w=CORE_W, l=CORE_L,
                           branches=dict(CORE_UNITS))
        self.pair = DiffPair(f"{name}_pair", kit, w=PAIR_W, l=PAIR_L, units=PAIR_UNITS)
        self.load = Mirror(f"{name}_load", kit, device="pfet_01v8", w=LOAD_W, l=LOAD_L, diode="ND",
                           branches={"ND": 2, "PG": 2})
        self.amp_tail = Mirror(f"{name}_amp_tail", kit, device="nfet_01v8", w=AMP_TAIL_W, l=AMP_TAIL_L,
                               diode="NB", branches={"NB": 1, "NS": 1})
        self.nx = Mirror(f"{name}_nx", kit, device="nfet_01v8", w=NX_W, l=NX_L, diode="NX",
                         branches={"NX": 1, "PO": PO_UNITS})
        self.output = Mirror(f"{name}_output", kit, device="pfet_01v8", w=OUTPUT_W, l=OUTPUT_L, diode="PO",
                             rows=OUTPUT_ROWS, branches={"PO": PO_UNITS,
                                                         **{net: REFERENCE_UNITS for net in references},
                                                         "IREF": IREF_UNITS})
        self.mirrors = {
            "XCORE":    (self.core, ["E1", "RT", "VBL", "NX", "PG", "VDD"]),
            "XPAIR":    (self.pair, ["RT", "E1", "PG", "ND", "NS", "VSS"]),
            "XLOAD":    (self.load, ["ND", "PG", "VDD"]),
            "XAMPTAIL": (self.amp_tail, ["NB", "NS", "VSS"]),
            "XNX":      (self.nx, ["NX", "PO", "VSS"]),
            "XOUTPUT":  (self.output, ["PO", *references, "IREF", "VDD"]),
        }

        # pfet pulls, feeds and start-up pull-up
        pfets = [
            (switch("mfpg", "pfet_01v8"), {"D": "PG", "G": "ON", "S": "VDD"}),
            (switch("mfnd", "pfet_01v8"), {"D": "ND", "G": "ON", "S": "VDD"}),
            (switch("mfpo", "pfet_01v8"), {"D": "PO", "G": "ON", "S": "VDD"}),
            *((mos(f"mfeed{index}", "pfet_01v8", FEED_W, FEED_L), {"D": "NB", "G": "PG", "S": "VDD"})
              for index in range(1, FEEDS + 1)),
            (mos("msp", "pfet_01v8", *STARTUP_PULLUP), {"D": "SU", "G": "ONB", "S": "VDD"}),
        ]

        # reference diodes beside their pulls, the other pulls, start-up sense and kick
        nfets = []
        for net in references:
            nfets.append((switch(f"mf{net.lower()}", "nfet_01v8"), {"D": net, "G": "ONB", "S": "VSS"}))
            nfets += [(mos(f"mdn{net[-1]}{chr(ord('a') + turn)}", "nfet_01v8", TAIL_UNIT_W, TAIL_UNIT_L),
                       {"D": net, "G": net, "S": "VSS"}) for turn in range(DIODES)]
        nfets += [(switch(f"mf{net.lower()}", "nfet_01v8"), {"D": net, "G": "ONB", "S": "VSS"})
                  for net in ("IREF", "NX", "NB", "SU")]
        nfets += [
            (mos("msn", "nfet_01v8", *STARTUP_SENSE), {"D": "SU", "G": "NB", "S": "VSS"}),
            (mos("msk", "nfet_01v8", *STARTUP_KICK), {"D": "PG", "G": "SU", "S": "VSS"}),
        ]
        capacitor = [(mos("mcpg", "pfet_01v8", CAPACITOR_W, CAPACITOR_L), {"D": "VDD", "G": "PG", "S": "VDD"})]
        self.devices = [(part, "VDD") for part in pfets + capacitor] + [(part, "VSS") for part in nfets]
        self.pfets = DeviceRow(f"{name}_pfets", pfets, ring_net="VDD", split=True, tied=True)
        self.nfets = DeviceRow(f"{name}_nfets", nfets, ring_net="VSS", split=True, tied=True)
        self.capacitor = DeviceRow(f"{name}_capacitor", capacitor, ring_net="VDD", tied=True)

        self.pnp = PnpArray(f"{name}_pnp", kit)
        self.vbl_pnp = PnpArray(f"{name}_vbl_pnp", kit, outer=0)
        self.r1 = ResString(f"{name}_r1", kit, device="res_high_po", w=RES_W, segment_l=SEGMENT_L,
                            segments=R1_SEGMENTS)
        self.r2 = ResString(f"{name}_r2", kit, device="res_high_po", w=RES_W, segment_l=SEGMENT_L,
                            segments=R2_SEGMENTS)

    @property
    def rows(self):
        return {"pfets": self.pfets, "nfets": self.nfets, "capacitor": self.capacitor}

    def check(self):
        for part in (self.pnp, self.vbl_pnp, self.r1, self.r2):
            part.check()
        for part, _ in self.mirrors.values():
            part.check()
        for (mos, _), _ in self.devices:
            mos.check()
        drawn = sorted(mos.name for row in self.rows.values() for mos, _ in row.devices)
        if drawn != sorted(mos.name for (mos, _), _ in self.devices):
            raise LayoutError(f"{self.name}: the rows do not hold each device exactly once")
        ratio = self.r2.value() / self.r1.value()
        if abs(ratio - R2_SEGMENTS / R1_SEGMENTS) > 1e-9:
            raise ParameterError(f"{self.name}: R2/R1 is {ratio:.4f}, not a whole number of equal segments")

    # ------------------------------------------------------------------------
    # Schematic
    # ------------------------------------------------------------------------

    def spice(self):
        self.check()
        lines = [f"* {self.name}: PTAT core, start-up, tail references, VBL and power-down",
                 f".subckt {self.name} {' '.join(PORTS)}",
                 "* core and VBL",
                 f"XPNP E1 E8 VSS VSS {self.pnp.name}",
                 f"XR1 RT E8 VSS {self.r1.name}",
                 f"XVPNP EV VSS VSS {self.vbl_pnp.name}",
                 f"XR2 VBL EV VSS {self.r2.name}",
                 "* mirrors and amplifier",
                 *(f"{label} {' '.join(nets)} {part.name}" for label, (part, nets) in self.mirrors.items()),
                 "* pulls, feeds, start-up and reference diodes",
                 *(device_line(mos, nets, body) for (mos, nets), body in self.devices),
                 f".ends {self.name}"]
        parts = [self.pnp.spice(), self.vbl_pnp.spice(), self.r1.spice(), self.r2.spice(),
                 *(part.spice() for part, _ in self.mirrors.values())]
        return "".join(parts) + "\n".join(lines) + "\n"

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def draw(self, tcl):
        self.check()
        # the rows reach across the cell, so their tracks serve as buses
        band = [self.pair, self.r1, self.pnp, self.r2]
        cell_width = max(self.measure(self.nx).width,
                         sum(self.measure(part).width for part in band) + 3 * SIDE_GAP)
        for row in (self.pfets, self.nfets):
            row.width = cell_width - 2 * BAND
            row.width -= self.measure(row).width - cell_width

        # output mirror at the bottom, the NX stage and the nfets over it
        output = self.place(tcl, self.output, 0, 0)
        nx = self.place(tcl, self.nx, 0, output.outer.y1 + ROW_GAP)
        nfets = self.place(tcl, self.nfets, 0, nx.outer.y1 + ROW_GAP)

        # amplifier tail beside the loads, the core over them
        amp_tail = self.place(tcl, self.amp_tail, 0, nfets.outer.y1 + ROW_GAP)
        load = self.place(tcl, self.load, amp_tail.outer.x1 + SIDE_GAP, nfets.outer.y1 + ROW_GAP)
        core = self.place(tcl, self.core, 0, max(amp_tail.outer.y1 + ROW_GAP, load.outer.y1 + 2 * ROW_GAP))
        # two n-wells side by side keep nwell.2a's 1.27 um
        capacitor = self.place(tcl, self.capacitor, core.outer.x1 + 2 * SIDE_GAP, core.outer.y0)

        # pair and the passives side by side, the pfets on top
        band_y = max(core.outer.y1, capacitor.outer.y1) + ROW_GAP
        pair = self.place(tcl, self.pair, 0, band_y)
        r1 = self.place(tcl, self.r1, pair.outer.x1 + SIDE_GAP, band_y)
        pnp = self.place(tcl, self.pnp, r1.outer.x1 + SIDE_GAP, band_y)
        r2 = self.place(tcl, self.r2, pnp.outer.x1 + SIDE_GAP, band_y)
        pfets = self.place(tcl, self.pfets, 0, max(pair.outer.y1, r2.outer.y1) + ROW_GAP)

        # the VBL PNP right of the output mirror, under r2's far end
        ev_x = centre(r2.pins["B"][1])[0]
        size = self.measure(self.vbl_pnp)
        vbl_x = max(output.outer.x1 + SIDE_GAP, ev_x - size.width // 2)
        vbl_pnp = self.place(tcl, self.vbl_pnp, vbl_x, 0)

        placed = {"output": output, "nx": nx, "nfets": nfets, "amp_tail": amp_tail, "load": load,
                  "core": core, "capacitor": capacitor, "pair": pair, "r1": r1, "pnp": pnp, "r2": r2,
                  "pfets": pfets, "vbl_pnp": vbl_pnp}
        self.keep_apart(list(placed.values()), shared=[])
        self.wire_columns(tcl, placed)
        self.wire_supplies(tcl, placed)

        blocks = placed.values()
        outer = Rect(min(block.outer.x0 for block in blocks), min(block.outer.y0 for block in blocks),
                     max(block.outer.x1 for block in blocks), max(block.outer.y1 for block in blocks))
        pins = {"VDD": pfets.pins["VDD"], "VSS": nfets.pins["VSS"], "ON": pfets.pins["ON"],
                "ONB": pfets.pins["ONB"], "IREF": output.pins["IREF"], "VBL": core.pins["VBL"],
                **{f"VBN{index}": output.pins[f"VBN{index}"] for index in range(1, TAIL_REFERENCES + 1)}}
        return Drawn(outer, pins)

    def keep_apart(self, blocks, shared):
        """Every two rings stand SIDE_GAP apart or more, except the pairs in shared, which
        overlap by exactly one band."""
        pairs = {frozenset((id(first), id(second))) for first, second in shared}
        for index, first in enumerate(blocks):
            for second in blocks[index + 1:]:
                a, b = first.outer, second.outer
                gap = max(b.x0 - a.x1, a.x0 - b.x1, b.y0 - a.y1, a.y0 - b.y1)
                if frozenset((id(first), id(second))) in pairs:
                    if gap != -BAND:
                        raise LayoutError(f"{self.name}: the rings {a} and {b} do not share one band")
                elif gap < SIDE_GAP:
                    raise LayoutError(f"{self.name}: the rings {a} and {b} stand {gap} apart, "
                                      f"under {SIDE_GAP}")

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------

    # Drawn pins of each block by the cell's net; a mirror's source and the
    # rows' ring nets are supplies, joined apart.
    NETS = {
        "output": {"PO": "PO", "VBN1": "VBN1", "VBN2": "VBN2", "VBN3": "VBN3", "VBN4": "VBN4",
                   "IREF": "IREF"},
        "nx": {"NX": "NX", "PO": "PO"},
        "amp_tail": {"NB": "NB", "NS": "NS"},
        "load": {"ND": "ND", "PG": "PG"},
        "core": {"E1": "E1", "RT": "RT", "VBL": "VBL", "NX": "NX", "G": "PG"},
        "pair": {"INP": "RT", "INN": "E1", "OUTP": "PG", "OUTN": "ND", "TAIL": "NS"},
        "pnp": {"E1": "E1"},
        "r1": {"A": "RT"},
    }

    def wire_columns(self, tcl, placed):
        core, r1, r2, pnp, vbl_pnp = (placed[key] for key in ("core", "r1", "r2", "pnp", "vbl_pnp"))
        found = {}
        for label, names in self.NETS.items():
            for key, net in names.items():
                found.setdefault(net, []).append(placed[label].pins[key])
        for label in ("nfets", "pfets", "capacitor"):
            drawn = placed[label]
            for net in self.rows[label].nets("DGS"):
                for key in (net, gate_key(net)):
                    if key in drawn.pins and drawn.pins[key][0] == "metal2":
                        found.setdefault(net, []).append(drawn.pins[key])

        # VBL out along the core's track to r2's lower end, EV from the VBL PNP up to r2's upper end
        vbl_x = centre(r2.pins["A"][1])[0]
        ev_x = centre(r2.pins["B"][1])[0]
        fixed = [("VBL", [lengthen(tcl, core.pins["VBL"], vbl_x), r2.pins["A"]], vbl_x),
                 ("EV", [lengthen(tcl, vbl_pnp.pins["E1"], ev_x), r2.pins["B"]], ev_x)]
        del found["VBL"]
        requests = [(x, x, *span(pins)) for _, pins, x in fixed]

        # E8 from r1's upper end across to the array's track
        e8_low, e8_high = reach(pnp.pins["E8"])
        requests.append((e8_low, e8_high, *span([pnp.pins["E8"], r1.pins["B"]])))

        free = []
        for net, pins in found.items():
            free += [(net, group) for group in self.groups(net, pins)]
        for net, pins in free:
            ranges = [reach(pin) for pin in pins]
            requests.append((max(r[0] for r in ranges), min(r[1] for r in ranges), *span(pins)))

        # supplies: VDD over the pfet rings' bands, VSS over the nfet rings' bands
        supplies = {
            "VDD": [(placed["output"], "top"), (placed["load"], "bottom"), (core, "bottom"),
                    (placed["pfets"], "bottom")],
            "VSS": [(placed["nfets"], "top"), (placed["amp_tail"], "bottom"), (placed["pair"], "bottom")],
        }
        bands = {}
        for net, rings in supplies.items():
            heights = [block.outer.y1 - BAND // 2 if side == "top" else block.outer.y0 + BAND // 2
                       for block, side in rings]
            low = max(block.outer.x0 for block, _ in rings) + 2 * BAND
            high = min(block.outer.x1 for block, _ in rings) - 2 * BAND
            bands[net] = heights
            requests.append((low, high, min(heights) - 100, max(heights) + 100))

        xs = lanes(requests)
        for (net, pins, _), x in zip(fixed, xs):
            self.trunk(tcl, net, pins, x)
        e8_x = xs[len(fixed)]
        self.trunk(tcl, "E8", [pnp.pins["E8"], branch(tcl, r1.pins["B"], e8_x)], e8_x)
        for (net, pins), x in zip(free, xs[len(fixed) + 1:]):
            self.trunk(tcl, net, pins, x)
        for (net, heights), x in zip(bands.items(), xs[-2:]):
            for y in heights:
                stack(tcl, x, y, "metal1", "metal3")
            wire(tcl, "metal3", (x, min(heights)), (x, max(heights)))

    def groups(self, net, pins):
        """Pins in groups that one column each joins. Where no x reaches every pin, the widest
        is a bus that every group's column lands on too."""
        if len(pins) < 2:
            return []
        ranges = [reach(pin) for pin in pins]
        if max(r[0] for r in ranges) <= min(r[1] for r in ranges):
            return [pins]
        bus = max(range(len(pins)), key=lambda index: ranges[index][1] - ranges[index][0])
        low, high = ranges[bus]
        groups = []
        for index in sorted((index for index in range(len(pins)) if index != bus), key=lambda i: ranges[i]):
            first, last = max(ranges[index][0], low), min(ranges[index][1], high)
            if first > last:
                raise LayoutError(f"{self.name}: no column joins the {net} track at {pins[index][1]} "
                                  f"to the one at {pins[bus][1]}")
            if groups and max(groups[-1][1], first) <= min(groups[-1][2], last):
                members, start, end = groups[-1]
                groups[-1] = (members + [index], max(start, first), min(end, last))
            else:
                groups.append(([index], first, last))
        return [[pins[bus]] + [pins[index] for index in members] for members, _, _ in groups]

    def wire_supplies(self, tcl, placed):
        # bases to the rings of their arrays
        for key in ("pnp", "vbl_pnp"):
            self.ground(tcl, placed[key])

        # VSS rings: stacked ones bridged, the passives linked along the band
        self.bridge(tcl, placed["nx"], placed["nfets"])
        self.bridge(tcl, placed["vbl_pnp"], placed["nx"])
        for left, right in (("pair", "r1"), ("r1", "pnp"), ("pnp", "r2")):
            self.link(tcl, placed[left], placed[right])

        # the capacitor's VDD ring beside the core's
        self.link(tcl, placed["core"], placed["capacitor"])

    @staticmethod
    def ground(tcl, drawn):
        """The base track run out left onto its array's ring, with a via."""
        _, track = drawn.pins["B"]
        x = drawn.outer.x0 + BAND // 2
        tcl.paint("metal2", Rect(x - HALF_TRACK, track.y0, track.x1, track.y1))
        tcl.paint("via1", Rect.centred(x, centre(track)[1], VIA1, VIA1))

# ============================================================================
# bias.py  PTAT bias: core, start-up, tail references, VBL and power-down
# ============================================================================

from kabcellkit.magic import Drawn, LayoutError, Rect, centre, stack, wire
from kabcellkit.primitives import Mos, PnpArray, ResString
from kabcellkit.primitives.base import KIT, ParameterError

from .floorplan import (BAND, COLUMN_PITCH, HALF_TRACK, ROW_GAP, SIDE_GAP, VIA1, Floorplan, branch, lanes,
                        lengthen, reach, span)
from .rows import DeviceRow, device_line, gate_key

# ----------------------------------------------------------------------------
# Sizes, um
# ----------------------------------------------------------------------------
# A pfet_01v8 of 0.5 um length has a threshold near 1.0 V at tt and 1.15 V at
# ss_cold, so no pfet diode can stack on a PNP in 1.8 V. The core's pfets are
# current sources, and an nfet-input amplifier holds the two emitters equal.
MIRROR_W         = 10.0     # one pfet mirror unit, about 11 uA at tt
MIRROR_L         = 0.5
AMP_W            = 10.0     # nfet input pair
AMP_L            = 2.0
LOAD_W           = 5.0      # pfet loads at the mirror unit's current density
LOAD_L           = 0.5
AMP_TAIL_W       = 4.0      # amplifier tail and its diode
AMP_TAIL_L       = 2.0
TAIL_UNIT_W      = 4.0      # one unit of the block's tail mirrors, as its reference diode
TAIL_UNIT_L      = 0.5
SWITCH_W         = 0.42     # power-down pulls
SWITCH_L         = 0.5

# The start-up pulls PG down through a long nfet, so the tails overshoot to
# about twice their current for 50 ns instead of four times for 20 ns.
STARTUP_PULLUP   = (0.42, 8.0)
STARTUP_SENSE    = (1.0, 1.0)
STARTUP_KICK     = (0.42, 10.0)

# Every resistor is a 3.8 um segment of res_high_po 0.35 um. R1 is one
# segment and R2 ten, so VBL = VBE + 10 x delta-VBE holds its ratio at every
# corner.
SEGMENT_L        = 3.8
R1_SEGMENTS      = 1
R2_SEGMENTS      = 10

TAIL_REFERENCES  = 4        # VBN1 to VBN4, one per unit tail
REFERENCE_UNITS  = 4        # mirror units per tail reference and per IREF

PORTS = ["VDD", "VSS", "ON", "ONB", "VBN1", "VBN2", "VBN3", "VBN4", "IREF", "VBL"]


class Bias(Floorplan):
    """PTAT core on a 1:8 PnpArray with the tail references, VBL and power-down."""

    ports = PORTS

    def __init__(self, name="bias", kit=KIT):
        self.name = name
        self.kit = kit

        def mos(label, device, w, l):
            return Mos(f"{name}_{label}", kit, device=device, w=w, l=l)

        def unit(label):
            return mos(label, "pfet_01v8", MIRROR_W, MIRROR_L)

        # core pfets, amplifier loads, power-down pulls and start-up pull-up
        core = [
            (unit("mpc"), {"D": "E1", "G": "PG", "S": "VDD"}),
            (unit("mpr"), {"D": "RT", "G": "PG", "S": "VDD"}),
            (unit("mpa"), {"D": "NB", "G": "PG", "S": "VDD"}),
            (unit("mpv"), {"D": "VBL", "G": "PG", "S": "VDD"}),
            (mos("mla", "pfet_01v8", LOAD_W, LOAD_L), {"D": "ND", "G": "ND", "S": "VDD"}),
            (mos("mlb", "pfet_01v8", LOAD_W, LOAD_L), {"D": "PG", "G": "ND", "S": "VDD"}),
            (mos("mfpg", "pfet_01v8", SWITCH_W, SWITCH_L), {"D": "PG", "G": "ON", "S": "VDD"}),
            (mos("mfnd", "pfet_01v8", SWITCH_W, SWITCH_L), {"D": "ND", "G": "ON", "S": "VDD"}),
            (mos("msp", "pfet_01v8", *STARTUP_PULLUP), {"D": "SU", "G": "ONB", "S": "VDD"}),
        ]

        # tail references and IREF, interleaved so that each takes one unit in five
        outputs = [f"VBN{index}" for index in range(1, TAIL_REFERENCES + 1)] + ["IREF"]
        output = [(unit(f"mo{net.lower()}_{turn}"), {"D": net, "G": "PG", "S": "VDD"})
                  for turn in range(1, REFERENCE_UNITS + 1) for net in outputs]

        # amplifier, start-up sense and kick, tail reference diodes, power-down pulls
        diodes = [(mos(f"mdn{index}", "nfet_01v8", TAIL_UNIT_W, TAIL_UNIT_L),
                   {"D": f"VBN{index}", "G": f"VBN{index}", "S": "VSS"})
                  for index in range(1, TAIL_REFERENCES + 1)]
        pulls = [(mos(f"mf{net.lower()}", "nfet_01v8", SWITCH_W, SWITCH_L), {"D": net, "G": "ONB", "S": "VSS"})
                 for net in ("NB", "SU", "IREF", *(f"VBN{index}" for index in range(1, TAIL_REFERENCES + 1)))]
        nfets = [
            (mos("mna", "nfet_01v8", AMP_W, AMP_L), {"D": "ND", "G": "RT", "S": "NS"}),
            (mos("mnb", "nfet_01v8", AMP_W, AMP_L), {"D": "PG", "G": "E1", "S": "NS"}),
            (mos("mnt", "nfet_01v8", AMP_TAIL_W, AMP_TAIL_L), {"D": "NS", "G": "NB", "S": "VSS"}),
            (mos("mnd", "nfet_01v8", AMP_TAIL_W, AMP_TAIL_L), {"D": "NB", "G": "NB", "S": "VSS"}),
            (mos("msn", "nfet_01v8", *STARTUP_SENSE), {"D": "SU", "G": "NB", "S": "VSS"}),
            (mos("msk", "nfet_01v8", *STARTUP_KICK), {"D": "PG", "G": "SU", "S": "VSS"}),
            *diodes,
            *pulls,
        ]
        self.devices = [(part, "VDD") for part in core + output] + [(part, "VSS") for part in nfets]

        # Drawn rows. Every drain and source on a ring's net runs straight to the ring.
        found = {mos.name[len(name) + 1:]: (mos, nets) for mos, nets in core + output + nfets}

        def row(label, labels, ring_net, **options):
            return DeviceRow(f"{name}_{label}", [found[key] for key in labels], ring_net=ring_net,
                             split=True, tied=True, **options)

        self.output_pfets = row("output_pfets", [mos.name[len(name) + 1:] for mos, _ in output], "VDD")
        self.core_pfets = row("core_pfets", ["mpc", "mpr", "mpa", "mpv", "mla", "mlb", "mfpg", "mfnd"], "VDD")
        self.startup_pfet = row("startup_pfet", ["msp"], "VDD")
        self.amplifier = row("amplifier", ["mna", "mnb", "mnt", "mnd"], "VSS")
        self.kick = row("kick", ["msk"], "VSS")

        # Each diode stands beside its own pull. SU is on both ends, so NB's
        # pull and the sense go last, where NB leaves towards the amplifier.
        references = [f"{kind}{index}" for index in range(1, TAIL_REFERENCES + 1) for kind in ("mfvbn", "mdn")]
        self.diodes = row("diodes", ["mfsu", "mfiref", *references, "mfnb", "msn"], "VSS", packed=True)

        self.pnp = PnpArray(f"{name}_pnp", kit)
        self.vbl_pnp = PnpArray(f"{name}_vbl_pnp", kit, outer=0)
        self.r1 = ResString(f"{name}_r1", kit, device="res_high_po", w=0.35, segment_l=SEGMENT_L,
                            segments=R1_SEGMENTS)
        self.r2 = ResString(f"{name}_r2", kit, device="res_high_po", w=0.35, segment_l=SEGMENT_L,
                            segments=R2_SEGMENTS)

    @property
    def rows(self):
        return {"output": self.output_pfets, "core": self.core_pfets, "startup": self.startup_pfet,
                "amplifier": self.amplifier, "diodes": self.diodes, "kick": self.kick}

    def check(self):
        for part in (self.pnp, self.vbl_pnp, self.r1, self.r2):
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
                 "* devices",
                 *(device_line(mos, nets, body) for (mos, nets), body in self.devices),
                 f".ends {self.name}"]
        parts = [self.pnp.spice(), self.vbl_pnp.spice(), self.r1.spice(), self.r2.spice()]
        return "".join(parts) + "\n".join(lines) + "\n"

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def draw(self, tcl):
        self.check()
        width = {label: self.measure(part).width for label, part in
                 (*self.rows.items(), ("r1", self.r1), ("r2", self.r2), ("vbl_pnp", self.vbl_pnp))}

        # output pfets along the bottom, the PNP array over their left end
        output = self.place(tcl, self.output_pfets, 0, 0)
        right = output.outer.x1
        pnp = self.place(tcl, self.pnp, 0, output.outer.y1 + ROW_GAP)

        # core pfets on the output row's top band at the right, the amplifier over them
        core = self.place(tcl, self.core_pfets, right - width["core"], output.outer.y1 - BAND)
        amplifier = self.place(tcl, self.amplifier, right - width["amplifier"], core.outer.y1 + ROW_GAP)

        # strings on the amplifier's top band, r1 at the right edge and the VBL PNP left of r2
        strip_y = amplifier.outer.y1 - BAND
        r1 = self.place(tcl, self.r1, right - width["r1"], strip_y)
        r2 = self.place(tcl, self.r2, r1.outer.x0 + BAND - width["r2"], strip_y)
        vbl_pnp = self.place(tcl, self.vbl_pnp, r2.outer.x0 - SIDE_GAP - width["vbl_pnp"], strip_y)

        # diodes and pulls over the PNP array, the kick on their top band, the start-up pfet over it
        diodes = self.place(tcl, self.diodes, 0, pnp.outer.y1 + ROW_GAP)
        kick = self.place(tcl, self.kick, 0, diodes.outer.y1 - BAND)
        startup = self.place(tcl, self.startup_pfet, 0, kick.outer.y1 + ROW_GAP)

        rows = {"output": output, "core": core, "startup": startup, "amplifier": amplifier,
                "diodes": diodes, "kick": kick}
        blocks = [*rows.values(), pnp, r1, r2, vbl_pnp]
        self.keep_apart(blocks, shared=[(output, core), (amplifier, r1), (amplifier, r2), (r1, r2),
                                        (diodes, kick)])

        self.wire_vbl(tcl, vbl_pnp, r2)
        self.wire_columns(tcl, rows, pnp, r1, r2)
        self.wire_supplies(tcl, rows, pnp, vbl_pnp, r2)

        outer = Rect(min(block.outer.x0 for block in blocks), min(block.outer.y0 for block in blocks),
                     max(block.outer.x1 for block in blocks), max(block.outer.y1 for block in blocks))
        pins = {"VDD": output.pins["VDD"], "VSS": amplifier.pins["VSS"], "ON": core.pins["ON"],
                "ONB": diodes.pins["ONB"], "IREF": output.pins["IREF"], "VBL": core.pins["VBL"],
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

    def wire_vbl(self, tcl, vbl_pnp, r2):
        """EV from the VBL PNP's emitter across r2 to its far end."""
        layer, emitter = lengthen(tcl, vbl_pnp.pins["E1"], centre(r2.pins["B"][1])[0])
        _, end = r2.pins["B"]
        if emitter.y0 <= end.y1:
            raise LayoutError(f"{self.name}: the VBL emitter track does not clear r2's end")
        tcl.paint(layer, Rect(end.x0, end.y0, end.x1, emitter.y1))

    @staticmethod
    def pins_of(rows, net):
        """Every met2 track of a net in the rows, as ((row, key), pin); the rings carry VDD and VSS."""
        return [((label, key), drawn.pins[key]) for label, drawn in rows.items()
                for key in (net, gate_key(net)) if key in drawn.pins and drawn.pins[key][0] == "metal2"]

    def wire_columns(self, tcl, rows, pnp, r1, r2):
        core, amplifier, diodes = rows["core"], rows["amplifier"], rows["diodes"]

        # E1 in the gap right of the PNP array, from the core pfets and the amplifier's gate
        gap_x = (pnp.outer.x1 + core.outer.x0) // 2
        if min(gap_x - pnp.outer.x1, gap_x - diodes.outer.x1) < SIDE_GAP // 2:
            raise LayoutError(f"{self.name}: no room for the E1 column right of the PNP array")
        e1 = [lengthen(tcl, pin, gap_x) for pin in (pnp.pins["E1"], core.pins["E1"], amplifier.pins["E1"])]

        # NB from the sense and its pull to the amplifier, the next column over
        nb_x = gap_x + COLUMN_PITCH
        if nb_x + COLUMN_PITCH // 2 > amplifier.outer.x0:
            raise LayoutError(f"{self.name}: no room for the NB column left of the amplifier")
        nb = [lengthen(tcl, pin, nb_x) for pin in (diodes.pins["NB"], diodes.pins[gate_key("NB")],
                                                    amplifier.pins["NB"])]

        # E8 from r1's top end along over r2 and the VBL PNP, then down to the array's top row
        # right of the kick and the start-up pfet, which keeps the branch short
        e8_low, e8_high = reach(pnp.pins["E8"])
        e8_low = max(e8_low, rows["kick"].outer.x1, rows["startup"].outer.x1)

        fixed = [
            ("E1", e1, gap_x),
            ("NB", nb, nb_x),
            ("RT", [r1.pins["A"], amplifier.pins["RT"], core.pins["RT"]], centre(r1.pins["A"][1])[0]),
            ("VBL", [r2.pins["A"], core.pins["VBL"]], centre(r2.pins["A"][1])[0]),
        ]
        requests = []
        for net, pins, x in fixed:
            requests.append((x, x, *span(pins)))
        e8_span = span([pnp.pins["E8"], r1.pins["B"]])
        requests.append((e8_low, e8_high, *e8_span))

        # the rows' other nets, a column for each group of tracks that one x reaches
        joined = {("diodes", "NB"), ("diodes", gate_key("NB"))}
        free = []
        for net in dict.fromkeys(net for row in self.rows.values() for net in row.nets("DGS")):
            if net in ("E1", "RT", "VBL"):
                continue
            found = [pin for place, pin in self.pins_of(rows, net) if place not in joined]
            free += [(net, group) for group in self.groups(net, found)]
        for net, pins in free:
            ranges = [reach(pin) for pin in pins]
            requests.append((max(r[0] for r in ranges), min(r[1] for r in ranges), *span(pins)))

        # VDD from the start-up pfet's ring down to the output row's top band
        output, startup = rows["output"], rows["startup"]
        bands = (output.outer.y1 - BAND // 2, startup.outer.y0 + BAND // 2)
        requests.append((startup.outer.x0 + 2 * BAND, startup.outer.x1 - 2 * BAND, *bands))

        xs = lanes(requests)
        for (net, pins, _), x in zip(fixed, xs):
            self.trunk(tcl, net, pins, x)
        e8_x = xs[len(fixed)]
        self.trunk(tcl, "E8", [pnp.pins["E8"], branch(tcl, r1.pins["B"], e8_x)], e8_x)
        for (net, pins), x in zip(free, xs[len(fixed) + 1:]):
            self.trunk(tcl, net, pins, x)
        vdd_x = xs[-1]
        for y in bands:
            stack(tcl, vdd_x, y, "metal1", "metal3")
        wire(tcl, "metal3", (vdd_x, bands[0]), (vdd_x, bands[1]))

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

    def wire_supplies(self, tcl, rows, pnp, vbl_pnp, r2):
        # bases to the rings of their arrays
        for array in (pnp, vbl_pnp):
            self.ground(tcl, array)

        # VSS: the PNP array's ring up to the diodes, across to the amplifier, r2 to the VBL PNP
        self.bridge(tcl, pnp, rows["diodes"])
        self.link(tcl, rows["diodes"], rows["amplifier"])
        self.link(tcl, vbl_pnp, r2)

    @staticmethod
    def ground(tcl, drawn):
        """The base track run out left onto its array's ring, with a via."""
        _, track = drawn.pins["B"]
        x = drawn.outer.x0 + BAND // 2
        tcl.paint("metal2", Rect(x - HALF_TRACK, track.y0, track.x1, track.y1))
        tcl.paint("via1", Rect.centred(x, centre(track)[1], VIA1, VIA1))

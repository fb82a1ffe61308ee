# ============================================================================
# bias.py  PTAT bias: core, start-up, tail references, VBL and power-down
# ============================================================================

from kabcellkit.magic import Drawn, LayoutError, Rect, centre
from kabcellkit.primitives import Mos, PnpArray, ResString
from kabcellkit.primitives.base import KIT, ParameterError

from .floorplan import BAND, HALF_TRACK, ROW_GAP, SIDE_GAP, VIA1, Floorplan
from .replica import VbReplica, branch, lanes, lengthen, reach, span
from .rows import DeviceRow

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
        self.core_pfets = DeviceRow(f"{name}_core_pfets", [
            (unit("mpc"), {"D": "E1", "G": "PG", "S": "VDD"}),
            (unit("mpr"), {"D": "RT", "G": "PG", "S": "VDD"}),
            (unit("mpa"), {"D": "NB", "G": "PG", "S": "VDD"}),
            (unit("mpv"), {"D": "VBL", "G": "PG", "S": "VDD"}),
            (mos("mla", "pfet_01v8", LOAD_W, LOAD_L), {"D": "ND", "G": "ND", "S": "VDD"}),
            (mos("mlb", "pfet_01v8", LOAD_W, LOAD_L), {"D": "PG", "G": "ND", "S": "VDD"}),
            (mos("mfpg", "pfet_01v8", SWITCH_W, SWITCH_L), {"D": "PG", "G": "ON", "S": "VDD"}),
            (mos("mfnd", "pfet_01v8", SWITCH_W, SWITCH_L), {"D": "ND", "G": "ON", "S": "VDD"}),
            (mos("msp", "pfet_01v8", *STARTUP_PULLUP), {"D": "SU", "G": "ONB", "S": "VDD"}),
        ], ring_net="VDD", split=True)

        # tail references and IREF, interleaved so that each takes one unit in five
        outputs = [f"VBN{index}" for index in range(1, TAIL_REFERENCES + 1)] + ["IREF"]
        self.output_pfets = DeviceRow(f"{name}_output_pfets", [
            (unit(f"mo{net.lower()}_{turn}"), {"D": net, "G": "PG", "S": "VDD"})
            for turn in range(1, REFERENCE_UNITS + 1) for net in outputs
        ], ring_net="VDD")

        # amplifier, start-up sense and kick, tail reference diodes, power-down pulls
        diodes = [(mos(f"mdn{index}", "nfet_01v8", TAIL_UNIT_W, TAIL_UNIT_L),
                   {"D": f"VBN{index}", "G": f"VBN{index}", "S": "VSS"})
                  for index in range(1, TAIL_REFERENCES + 1)]
        pulls = [(mos(f"mf{net.lower()}", "nfet_01v8", SWITCH_W, SWITCH_L), {"D": net, "G": "ONB", "S": "VSS"})
                 for net in ("NB", "SU", "IREF", *(f"VBN{index}" for index in range(1, TAIL_REFERENCES + 1)))]
        self.nfets = DeviceRow(f"{name}_nfets", [
            (mos("mna", "nfet_01v8", AMP_W, AMP_L), {"D": "ND", "G": "RT", "S": "NS"}),
            (mos("mnb", "nfet_01v8", AMP_W, AMP_L), {"D": "PG", "G": "E1", "S": "NS"}),
            (mos("mnt", "nfet_01v8", AMP_TAIL_W, AMP_TAIL_L), {"D": "NS", "G": "NB", "S": "VSS"}),
            (mos("mnd", "nfet_01v8", AMP_TAIL_W, AMP_TAIL_L), {"D": "NB", "G": "NB", "S": "VSS"}),
            (mos("msn", "nfet_01v8", *STARTUP_SENSE), {"D": "SU", "G": "NB", "S": "VSS"}),
            (mos("msk", "nfet_01v8", *STARTUP_KICK), {"D": "PG", "G": "SU", "S": "VSS"}),
            *diodes,
            *pulls,
        ], ring_net="VSS", split=True)

        self.pnp = PnpArray(f"{name}_pnp", kit)
        self.vbl_pnp = PnpArray(f"{name}_vbl_pnp", kit, outer=0)
        self.r1 = ResString(f"{name}_r1", kit, device="res_high_po", w=0.35, segment_l=SEGMENT_L,
                            segments=R1_SEGMENTS)
        self.r2 = ResString(f"{name}_r2", kit, device="res_high_po", w=0.35, segment_l=SEGMENT_L,
                            segments=R2_SEGMENTS)

    @property
    def rows(self):
        return [self.core_pfets, self.output_pfets, self.nfets]

    def check(self):
        for part in (self.pnp, self.vbl_pnp, self.r1, self.r2):
            part.check()
        for row in self.rows:
            for mos, _ in row.devices:
                mos.check()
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
                 *(line for row in self.rows for line in row.spice_lines()),
                 f".ends {self.name}"]
        parts = [self.pnp.spice(), self.vbl_pnp.spice(), self.r1.spice(), self.r2.spice()]
        return "".join(parts) + "\n".join(lines) + "\n"

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def draw(self, tcl):
        self.check()

        # rows: output pfets, the nfets over them, the core pfets on top beside the PNP array
        output = self.place(tcl, self.output_pfets, 0, 0)
        nfets = self.place(tcl, self.nfets, 0, output.outer.y1 + ROW_GAP)
        core = self.place(tcl, self.core_pfets, 0, nfets.outer.y1 + ROW_GAP)
        pnp = self.place(tcl, self.pnp, core.outer.x1 + SIDE_GAP, core.outer.y0)

        # strings and the VBL PNP over the core pfets, r1 next to the PNP array
        strip_y = core.outer.y1 + ROW_GAP
        r1 = self.place(tcl, self.r1, core.outer.x1 - self.measure(self.r1).width, strip_y)
        r2 = self.place(tcl, self.r2, r1.outer.x0 - SIDE_GAP - self.measure(self.r2).width, strip_y)
        vbl_pnp = self.place(tcl, self.vbl_pnp, r2.outer.x0 - SIDE_GAP - self.measure(self.vbl_pnp).width,
                             strip_y)

        # EV across r2 to its far end
        layer, emitter = lengthen(tcl, vbl_pnp.pins["E1"], centre(r2.pins["B"][1])[0])
        _, end = r2.pins["B"]
        if emitter.y0 <= end.y1:
            raise LayoutError(f"{self.name}: the VBL emitter track does not clear r2's end")
        tcl.paint(layer, Rect(end.x0, end.y0, end.x1, emitter.y1))

        # met3 columns, the emitters' in the gap left of the PNP array
        gap_x = core.outer.x1 + SIDE_GAP // 2
        rt_x = centre(r1.pins["A"][1])[0]
        own = [
            ("E1", [nfets.pins["E1"], lengthen(tcl, core.pins["E1"], gap_x),
                    lengthen(tcl, pnp.pins["E1"], gap_x)], gap_x),
            ("E8", [branch(tcl, r1.pins["B"], gap_x), lengthen(tcl, pnp.pins["E8"], gap_x)], gap_x),
            ("RT", [r1.pins["A"], nfets.pins["RT"], core.pins["RT"]], rt_x),
            ("VBL", [r2.pins["A"], core.pins["VBL"]], centre(r2.pins["A"][1])[0]),
        ]
        rows = {"output": output, "nfets": nfets, "core": core}
        free = [(net, [rows[row].pins[key] for row, key in pins], None) for net, pins in self.links()]
        columns = own + free
        requests = []
        for net, pins, x in columns:
            ranges = [reach(pin) for pin in pins]
            low, high = (x, x) if x is not None else (max(r[0] for r in ranges), min(r[1] for r in ranges))
            requests.append((low, high, *span(pins)))
        for (net, pins, _), x in zip(columns, lanes(requests)):
            self.trunk(tcl, net, pins, x)

        # bases to the rings of their arrays
        for array in (pnp, vbl_pnp):
            self.ground(tcl, array)

        # VSS: p-rings joined on met1, up from the nfets through the PNP array to the strings
        self.bridge(tcl, nfets, pnp)
        self.step(tcl, pnp, r1)
        self.link(tcl, r2, r1)
        self.link(tcl, vbl_pnp, r2)

        blocks = [output, nfets, core, pnp, r1, r2, vbl_pnp]
        outer = Rect(min(block.outer.x0 for block in blocks), min(block.outer.y0 for block in blocks),
                     max(block.outer.x1 for block in blocks), max(block.outer.y1 for block in blocks))
        pins = {"VDD": core.pins["VDD"], "VSS": nfets.pins["VSS"], "ON": core.pins["ON"],
                "ONB": nfets.pins["ONB"], "IREF": nfets.pins["IREF"], "VBL": core.pins["VBL"],
                **{f"VBN{index}": nfets.pins[f"VBN{index}"] for index in range(1, TAIL_REFERENCES + 1)}}
        return Drawn(outer, pins)

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------

    # as the VB replica's
    trunk = VbReplica.trunk
    link = VbReplica.link

    def links(self):
        """Tracks that one column joins, as (net, [(row, key)]), for each net with more than
        one track in the rows; VDD joins the two pfet rows, whose rings carry it."""
        rows = {"output": self.output_pfets, "nfets": self.nfets, "core": self.core_pfets}
        keys = {label: VbReplica.keys(row) for label, row in rows.items()}
        elsewhere = {"E1", "RT", "VBL", self.nfets.ring_net}
        groups = []
        for net in dict.fromkeys(net for found in keys.values() for net in found):
            if net in elsewhere:
                continue
            pins = [(label, key) for label in rows for key in keys[label].get(net, [])]
            if len(pins) > 1:
                groups.append((net, pins))
        return groups

    @staticmethod
    def step(tcl, lower, upper):
        """Joins the top band of a ring to the bottom band of one higher up on its left, on met1."""
        x1 = lower.outer.x0 + 4 * BAND
        y1 = upper.outer.y0 + BAND
        tcl.paint("metal1", Rect(upper.outer.x1 - BAND, upper.outer.y0, x1, y1))
        tcl.paint("metal1", Rect(lower.outer.x0, lower.outer.y1 - BAND, x1, y1))

    @staticmethod
    def ground(tcl, drawn):
        """The base track run out left onto its array's ring, with a via."""
        _, track = drawn.pins["B"]
        x = drawn.outer.x0 + BAND // 2
        tcl.paint("metal2", Rect(x - HALF_TRACK, track.y0, track.x1, track.y1))
        tcl.paint("via1", Rect.centred(x, centre(track)[1], VIA1, VIA1))

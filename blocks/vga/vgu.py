# ============================================================================
# vgu.py  Variable-gain unit: pair, active-inductor loads and tail
# ============================================================================

from kabcellkit.magic import Drawn, Rect, centre
from kabcellkit.primitives import DiffPair, Mirror, Mos, ResString
from kabcellkit.primitives.base import KIT

from .floorplan import ROW_GAP, SIDE_GAP, Floorplan
from .rows import DeviceRow

# ----------------------------------------------------------------------------
# Drawn sizes beside the study's
# ----------------------------------------------------------------------------
# The gate resistor of the study is a pfet_01v8 in triode on the VBL side and
# a res_high_po string on the follower's gate, about 10 and 22 kOhm at tt.
# The pfet's channel sits on the quiet end, so its capacitance loads VBL and
# not the follower's gate.
GATE_PFET_W      = 4.0      # um
GATE_PFET_L      = 0.5      # um
GATE_RES_W       = 0.35     # um
GATE_RES_L       = 10.0     # um per segment
GATE_RES_COUNT   = 2
TAIL_UNIT_W      = 4.0      # um, eight units give the study's 32/0.5 mirror
TAIL_UNIT_L      = 0.5      # um
TAIL_UNITS       = 8

PFET_SHIFT       = 400      # internal units: pfet row right of the left edge, for the VSS drop

PORTS = ["INP", "INN", "OUTP", "OUTN", "VBL", "VBN", "VDD", "VSS"]


class Vgu(Floorplan):
    """The unit of architecture section 4.2 from the committed sizes."""

    ports = PORTS

    def __init__(self, name, sizes, kit=KIT):
        pair, load = sizes["vgu_pair"], sizes["vgu"]
        self.name = name
        self.kit = kit
        self.pair = DiffPair(f"{name}_pair", kit, w=pair["unit_w"], l=pair["l"],
                             units=pair["units_per_side"], dummies=pair["dummies"])
        self.tail = Mirror(f"{name}_tail", kit, device="nfet_01v8", w=TAIL_UNIT_W, l=TAIL_UNIT_L,
                           branches={"TAIL": TAIL_UNITS})
        self.resistors = [ResString(f"{name}_rg{side}", kit, device="res_high_po", w=GATE_RES_W,
                                    segment_l=GATE_RES_L, segments=GATE_RES_COUNT)
                          for side in "np"]
        follower = dict(device="nfet_01v8", w=load["follower_w"], l=load["follower_l"])
        # Each follower's gate track stays under its own device, because the
        # gate node's wiring capacitance sets the active inductor's bandwidth.
        self.followers = DeviceRow(f"{name}_followers", [
            (Mos(f"{name}_fn", kit, **follower), {"D": "VDD", "G": "GN", "S": "OUTN"}),
            (Mos(f"{name}_fp", kit, **follower), {"D": "VDD", "G": "GP", "S": "OUTP"}),
        ], ring_net="VSS", short=("GN", "GP", "OUTN", "OUTP"))
        switch = dict(device="pfet_01v8", w=GATE_PFET_W, l=GATE_PFET_L)
        self.switches = DeviceRow(f"{name}_gate_pfets", [
            (Mos(f"{name}_pn", kit, **switch), {"D": "RN", "G": "VSS", "S": "VBL"}),
            (Mos(f"{name}_pp", kit, **switch), {"D": "RP", "G": "VSS", "S": "VBL"}),
        ], ring_net="VDD")

    # ------------------------------------------------------------------------
    # Schematic
    # ------------------------------------------------------------------------

    def spice(self):
        return self.unit_spice("VGU unit, pair on a mirror tail with source-follower active-inductor loads",
                               (("RN", "GN"), ("RP", "GP")))

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def draw(self, tcl):
        self.check()
        resistor_n, resistor_p = self.resistors

        # blocks bottom to top, left edges aligned
        tail = self.place(tcl, self.tail, 0, 0)
        pair = self.place(tcl, self.pair, 0, tail.outer.y1 + ROW_GAP)
        follower_y = pair.outer.y1 + ROW_GAP
        res_x = PFET_SHIFT
        res_y = follower_y + self.measure(self.followers).height + ROW_GAP
        res_n = self.place(tcl, resistor_n, res_x, res_y)
        res_p = self.place(tcl, resistor_p, res_n.outer.x1 + SIDE_GAP, res_y)

        # each follower's gate under its string's end, the row past the strings
        shift = -self.measure(self.followers).x0
        self.followers.positions = [centre(res.pins["B"][1])[0] - shift - mos.size()[0] // 2
                                    for res, (mos, _) in zip((res_n, res_p), self.followers.devices)]
        self.followers.width = res_p.outer.x1 + SIDE_GAP - shift
        followers = self.place(tcl, self.followers, 0, follower_y)
        self.switches.gap = self.spread(self.switches, followers.outer.x1 + SIDE_GAP - PFET_SHIFT)
        switches = self.place(tcl, self.switches, PFET_SHIFT, res_n.outer.y1 + ROW_GAP)

        # signal columns on met3
        self.column(tcl, "TAIL", tail.pins["TAIL"], pair.pins["TAIL"], self.free_x(tail.pins["TAIL"], 0.3))
        for net in ("OUTN", "OUTP"):
            self.column(tcl, net, pair.pins[net], followers.pins[net], centre(followers.pins[net][1])[0])
        for res, gate, middle in ((res_n, "GN", "RN"), (res_p, "GP", "RP")):
            self.column(tcl, gate, res.pins["B"], followers.pins[gate], centre(res.pins["B"][1])[0])
            self.column(tcl, middle, res.pins["A"], switches.pins[middle], centre(res.pins["A"][1])[0])

        # VSS: met1 bridges between stacked p-rings, and the pfet gates down the left edge
        for lower, upper in ((tail, pair), (pair, followers), (followers, res_n), (followers, res_p)):
            self.bridge(tcl, lower, upper)
        self.drop(tcl, switches.pins["VSS"], followers)

        # VDD: the followers' drain track out to the right and up to the pfet ring
        self.riser(tcl, followers.pins["VDD"], followers, switches)

        outer = Rect(min(tail.outer.x0, pair.outer.x0, followers.outer.x0), tail.outer.y0,
                     max(tail.outer.x1, pair.outer.x1, followers.outer.x1, switches.outer.x1),
                     switches.outer.y1)
        pins = {
            "INP": pair.pins["INP"], "INN": pair.pins["INN"],
            "OUTP": pair.pins["OUTP"], "OUTN": pair.pins["OUTN"],
            "VBL": switches.pins["VBL"], "VBN": tail.pins["G"],
            "VDD": switches.pins["VDD"], "VSS": pair.pins["VSS"],
        }
        return Drawn(outer, pins)

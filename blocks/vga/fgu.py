# ============================================================================
# fgu.py  Fixed-gain unit: pair, loads with RL, and tail
# ============================================================================

from kabcellkit.magic import Drawn, Rect, centre
from kabcellkit.primitives import DiffPair, Mirror, Mos, ResString
from kabcellkit.primitives.base import KIT, ParameterError
from kabcellkit.primitives.mos import STRIP
from kabcellkit.sizing import fgu as study

from .floorplan import ROW_GAP, SIDE_GAP, Floorplan
from .rows import DeviceRow

# ----------------------------------------------------------------------------
# Drawn sizes beside the study's
# ----------------------------------------------------------------------------
RL_W             = study.RL_W
RL_STEP          = 0.01     # um, the string's length grid
RL_TOLERANCE     = 0.02     # of the study's RL
PFET_SHIFT       = 400      # internal units: pfet row right of the left edge, for the VSS drop

PORTS = ["INP", "INN", "OUTP", "OUTN", "VBN", "VDD", "VSS"]


def rl_string(name, ohm, kit=KIT):
    """One res_high_po segment of 1.41 um whose nominal value is the study's RL."""
    def string(length):
        return ResString(name, kit, device="res_high_po", w=RL_W, segment_l=length, segments=1)

    # the value is linear in the length, so two points place it
    short, long = string(1.0).value(), string(2.0).value()
    length = round((ohm - short) / (long - short) + 1.0, 2)
    drawn = string(max(length, 0.51))
    if abs(drawn.value() / ohm - 1) > RL_TOLERANCE:
        raise ParameterError(f"{name}: RL of {ohm:g} ohm is out of reach of one 1.41 um segment")
    return drawn


class Fgu(Floorplan):
    """The fixed-gain unit of architecture section 4.2 from the committed FGU sizes
    (kabcellkit.sizing.fgu.Sizes)."""

    ports = PORTS

    def __init__(self, name, sizes, kit=KIT):
        self.name = name
        self.kit = kit
        self.pair = DiffPair(f"{name}_pair", kit, w=sizes.unit_w, l=sizes.l,
                             units=sizes.units_per_side, dummies=sizes.dummies)
        self.tail = Mirror(f"{name}_tail", kit, device="nfet_01v8", w=study.TAIL_UNIT_W,
                           l=study.TAIL_UNIT_L, branches={"TAIL": study.TAIL_UNITS})
        self.resistors = [rl_string(f"{name}_rl{side}", sizes.rl_ohm, kit) for side in "np"]
        follower = dict(device="nfet_01v8", w=sizes.follower_w, l=sizes.follower_l)
        self.followers = DeviceRow(f"{name}_followers", [
            (Mos(f"{name}_fn", kit, **follower), {"D": "VDD", "G": "GN", "S": "AN"}),
            (Mos(f"{name}_fp", kit, **follower), {"D": "VDD", "G": "GP", "S": "AP"}),
        ], ring_net="VSS", short=("GN", "GP", "AN", "AP"))
        # The gate resistors' pfets are drawn with the follower's gate on their
        # left terminal, so that it sits straight over the follower and its
        # track stays short; a MOS is symmetric, so only the netlist's names move.
        switch = dict(device="pfet_01v8", w=sizes.gate_w, l=sizes.gate_l)
        self.switches = DeviceRow(f"{name}_gate_pfets", [
            (Mos(f"{name}_pn", kit, **switch), {"D": "VDD", "G": "VSS", "S": "GN"}),
            (Mos(f"{name}_pp", kit, **switch), {"D": "VDD", "G": "VSS", "S": "GP"}),
        ], ring_net="VDD", short=("GN", "GP"))

    # ------------------------------------------------------------------------
    # Schematic
    # ------------------------------------------------------------------------

    def spice(self):
        return self.unit_spice("FGU unit, pair on a mirror tail with active-inductor loads in series with RL",
                               (("OUTN", "AN"), ("OUTP", "AP")))

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def draw(self, tcl):
        self.check()
        resistor_n, resistor_p = self.resistors

        # tail, pair and the two RL strings over the pair's outputs
        tail = self.place(tcl, self.tail, 0, 0)
        pair = self.place(tcl, self.pair, 0, tail.outer.y1 + ROW_GAP)
        res_y = pair.outer.y1 + ROW_GAP
        res_n = self.place(tcl, resistor_n, 0, res_y)
        res_p = self.place(tcl, resistor_p, res_n.outer.x1 + SIDE_GAP, res_y)

        # each follower's source over its string's top end, the row past the strings
        shift = -self.measure(self.followers).x0
        source = (STRIP[0] + STRIP[1]) // 2
        self.followers.positions = [centre(res.pins["B"][1])[0] - shift - source
                                    for res in (res_n, res_p)]
        self.followers.width = max(res_p.outer.x1, pair.outer.x1) + SIDE_GAP - shift
        followers = self.place(tcl, self.followers, 0, max(res_n.outer.y1, res_p.outer.y1) + ROW_GAP)
        # each pfet's gate-side terminal over its follower's gate
        inner = PFET_SHIFT - self.measure(self.switches).x0
        self.switches.positions = [centre(followers.pins[gate][1])[0] - inner
                                   - centre(mos.terminals(0, 0)["S"])[0]
                                   for gate, (mos, _) in zip(("GN", "GP"), self.switches.devices)]
        self.switches.width = followers.outer.x1 + SIDE_GAP - inner
        switches = self.place(tcl, self.switches, PFET_SHIFT, followers.outer.y1 + ROW_GAP)

        # signal columns on met3, the output tracks run on past the pair where a string lies beyond it
        self.column(tcl, "TAIL", tail.pins["TAIL"], pair.pins["TAIL"], self.free_x(tail.pins["TAIL"], 0.3))
        for res, output, source_net, gate in ((res_n, "OUTN", "AN", "GN"), (res_p, "OUTP", "AP", "GP")):
            x = centre(res.pins["A"][1])[0]
            self.column(tcl, output, self.extend(tcl, pair.pins[output], x), res.pins["A"], x)
            self.column(tcl, source_net, res.pins["B"], followers.pins[source_net], centre(res.pins["B"][1])[0])
            self.column(tcl, gate, followers.pins[gate], switches.pins[gate], centre(followers.pins[gate][1])[0])

        # VSS: met1 bridges between stacked p-rings, and the pfet gates down the left edge
        for lower, upper in ((tail, pair), (pair, res_n), (pair, res_p), (res_n, followers), (res_p, followers)):
            self.bridge(tcl, lower, upper)
        self.drop(tcl, switches.pins["VSS"], followers)

        # VDD: the followers' drain track out to the right and up to the pfet ring
        self.riser(tcl, followers.pins["VDD"], followers, switches)

        outer = Rect(0, tail.outer.y0, max(tail.outer.x1, pair.outer.x1, followers.outer.x1, switches.outer.x1),
                     switches.outer.y1)
        pins = {
            "INP": pair.pins["INP"], "INN": pair.pins["INN"],
            "OUTP": pair.pins["OUTP"], "OUTN": pair.pins["OUTN"],
            "VBN": tail.pins["G"], "VDD": switches.pins["VDD"], "VSS": pair.pins["VSS"],
        }
        return Drawn(outer, pins)

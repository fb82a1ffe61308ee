# ============================================================================
# gate.py  Transistor-level inverter and NAND2
# ============================================================================

from ..magic import GRID_NM, Drawn, Rect, Tcl, units
from .base import MINIMUM, ParameterError, Primitive
from .diffpair import GAP, MARGIN, PITCH, TRACK, strap
from .guardring import GuardRing
from .mos import Mos
from .resstring import um

RING_WIDTH = 0.34
RING_GAP   = 200        # p-tap ring to n-tap ring, internal units

# Devices of each kind, left to right in their rows: (name, gate, drain, source).
# The NAND2's nfets share the node MID, drain of the lower on source of the upper.
DEVICES = {
    "inv": {
        "nfet_01v8": [("N", "A", "Y", "VSS")],
        "pfet_01v8": [("P", "A", "Y", "VDD")],
    },
    "nand2": {
        "nfet_01v8": [("N2", "B", "MID", "VSS"), ("N1", "A", "Y", "MID")],
        "pfet_01v8": [("P1", "A", "Y", "VDD"), ("P2", "B", "Y", "VDD")],
    },
}
INPUTS = {"inv": ["A"], "nand2": ["A", "B"]}
BODY = {"nfet_01v8": ("VSS", "p"), "pfet_01v8": ("VDD", "n")}


class Gate(Primitive):
    required = ("kind", "wn", "wp", "l")
    template = "gate.spice.j2"

    @property
    def ports(self):
        self.check_kind()
        return INPUTS[self.kind] + ["Y", "VDD", "VSS"]

    def check_kind(self):
        kind = self.parameters.get("kind")
        if kind not in DEVICES:
            raise ParameterError(f"{self.name}: kind {kind!r} is neither 'inv' nor 'nand2'")

    def check_parameters(self):
        self.check_kind()
        for key, device in (("wn", "nfet_01v8"), ("wp", "pfet_01v8")):
            self.check_number(key, MINIMUM[device]["w"])
            self.check_grid(key)
        self.check_number("l", max(MINIMUM[device]["l"] for device in BODY))
        self.check_grid("l")

    def context(self):
        return dict(self.parameters, name=self.name, ports=self.ports, wn=um(self.wn), wp=um(self.wp),
                    l=um(self.l))

    def devices(self, device):
        """Each Mos of one kind with its gate, drain and source nets, left to right."""
        width = self.wn if device == "nfet_01v8" else self.wp
        return [(Mos(f"{self.name}_{label.lower()}", self.kit, device=device, w=width, l=self.l),
                 {"G": gate, "D": drain, "S": source})
                for label, gate, drain, source in DEVICES[self.kind][device]]

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def draw(self, tcl):
        """Draws the nfets in a p-tap ring on the left and the pfets in an n-tap ring on the right.
        Y has a met2 track under both rows and each input has one over them, every track running
        across both rings. VDD and VSS are the bottom bands of the rings, on met1."""
        self.check()
        rows = {device: self.devices(device) for device in BODY}
        height = max(mos.size()[1] for row in rows.values() for mos, _ in row)
        band = units(RING_WIDTH)

        # Y under the rows, the inputs over them
        track = {"Y": MARGIN + TRACK // 2}
        row_bottom = track["Y"] + TRACK // 2 + MARGIN
        y = row_bottom + height + MARGIN + TRACK // 2
        for net in INPUTS[self.kind]:
            track[net] = y
            y += PITCH
        inner_top = y - PITCH + TRACK // 2 + MARGIN

        pins = {}
        x0 = 0
        for device, row in rows.items():
            body, kind = BODY[device]
            x = x0 + MARGIN
            placed = []
            for mos, nets in row:
                width, device_height = mos.size()
                terminals = mos.draw(tcl, x, row_bottom + (height - device_height) // 2, "top")
                placed.append((terminals, nets))
                x += width + GAP
            inner_right = x - GAP + MARGIN

            for terminals, nets in placed:
                strap(tcl, terminals["G"], track[nets["G"]])
                for terminal in "DS":
                    net = nets[terminal]
                    strip = terminals[terminal]
                    if net == body:
                        # a source on the ring's net runs straight down into the bottom band
                        tcl.paint("metal1", Rect(strip.x0, -band // 2, strip.x1, strip.y1))
                    elif net in track:
                        strap(tcl, strip, track[net])

            # the series node, drain strip to source strip along their feet
            drains = [terminals["D"] for terminals, nets in placed if nets["D"] == "MID"]
            sources = [terminals["S"] for terminals, nets in placed if nets["S"] == "MID"]
            for drain, source in zip(drains, sources):
                foot = min(TRACK, drain.height)
                tcl.paint("metal1", Rect(drain.x0, drain.y0, source.x1, drain.y0 + foot))

            ring = GuardRing(f"{self.name}_{kind}ring", self.kit, kind=kind, net=body, width=RING_WIDTH,
                             box=tuple(value * GRID_NM / 1000 for value in (x0, 0, inner_right, inner_top)))
            pins[body] = ring.draw(tcl).pins[body]
            x0 = inner_right + 2 * band + RING_GAP

        # Tracks end at the middle of the outer bands, so that neighbours that abut keep apart.
        outer = Rect(-band, -band, x0 - RING_GAP - band, inner_top + band)
        for net, centre in track.items():
            pins[net] = ("metal2", Rect(outer.x0 + band // 2, centre - TRACK // 2,
                                        outer.x1 - band // 2, centre + TRACK // 2))
            tcl.paint("metal2", pins[net][1])
        return Drawn(outer, {net: pins[net] for net in self.ports})

    def layout(self):
        tcl = Tcl(self.name)
        tcl.pins(self.draw(tcl), self.ports)
        return tcl

# ============================================================================
# transgate.py  Complementary switch of one nfet_01v8 and one pfet_01v8
# ============================================================================

from ..magic import GRID_NM, Drawn, Rect, Tcl, units
from .base import MINIMUM, Primitive
from .diffpair import MARGIN, PITCH, TRACK, strap
from .guardring import GuardRing
from .mos import Mos
from .resstring import um

RING_GAP = 200      # ring to ring, internal units
TRACKS = ("A", "B")

# Drain and source of each device, as drawn: the drain strip is on the right.
TERMINALS = {"D": "A", "S": "B"}


class TransmissionGate(Primitive):
    required = ("nfet_w", "pfet_w", "l", "ring_width")
    template = "transgate.spice.j2"
    ports = ["A", "B", "EN", "ENB", "VDD", "VSS"]

    # At mid-rail both devices sit near their threshold with body effect, so
    # the widths are a balance between that peak of resistance and the charge
    # that the switch injects on release.
    def __init__(self, name, kit="sky130A", nfet_w=1.0, pfet_w=2.0, l=0.15, ring_width=0.34,
                 **parameters):
        super().__init__(name, kit, nfet_w=nfet_w, pfet_w=pfet_w, l=l, ring_width=ring_width,
                         **parameters)

    def check_parameters(self):
        for key, device in (("nfet_w", "nfet_01v8"), ("pfet_w", "pfet_01v8")):
            self.check_number(key, MINIMUM[device]["w"])
            self.check_grid(key)
        self.check_number("l", max(MINIMUM[device]["l"] for device in ("nfet_01v8", "pfet_01v8")))
        self.check_grid("l")
        self.check_number("ring_width", 0.34)
        self.check_grid("ring_width")

    def context(self):
        return dict(self.parameters, name=self.name, nfet_w=um(self.nfet_w), pfet_w=um(self.pfet_w),
                    l=um(self.l))

    def devices(self):
        """The nfet and the pfet, each with its gate and body net."""
        return [
            (Mos(f"{self.name}_n", self.kit, device="nfet_01v8", w=self.nfet_w, l=self.l), "EN", "VSS"),
            (Mos(f"{self.name}_p", self.kit, device="pfet_01v8", w=self.pfet_w, l=self.l), "ENB", "VDD"),
        ]

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def draw(self, tcl):
        """Draws both devices in their own rings, nfet on the left; returns the outer box, the
        met2 tracks of A, B and the gates and the met1 band of each ring."""
        self.check()
        devices = self.devices()
        sizes = [mos.size() for mos, _, _ in devices]
        height = max(size[1] for size in sizes)
        band = units(self.ring_width)

        # A and B below the devices, each gate's track above its own device
        track = {}
        y = MARGIN + TRACK // 2
        for net in TRACKS:
            track[net] = y
            y += PITCH
        row_bottom = y - PITCH + TRACK // 2 + MARGIN
        gate_y = row_bottom + height + MARGIN + TRACK // 2
        inner_top = gate_y + TRACK // 2 + MARGIN

        pins = {}
        x0 = 0
        for (mos, gate, body), (width, device_height) in zip(devices, sizes):
            x = x0 + MARGIN
            terminals = mos.draw(tcl, x, row_bottom + (height - device_height) // 2, "top")
            for terminal, net in TERMINALS.items():
                strap(tcl, terminals[terminal], track[net])
            strap(tcl, terminals["G"], gate_y)
            pins[gate] = ("metal2", Rect(x, gate_y - TRACK // 2, x + width, gate_y + TRACK // 2))
            tcl.paint("metal2", pins[gate][1])

            inner_right = x + width + MARGIN
            kind = "p" if body == "VSS" else "n"
            ring = GuardRing(f"{self.name}_{kind}ring", self.kit, kind=kind, net=body,
                             width=self.ring_width,
                             box=tuple(value * GRID_NM / 1000 for value in (x0, 0, inner_right, inner_top)))
            pins[body] = ring.draw(tcl).pins[body]
            x0 = inner_right + 2 * band + RING_GAP

        outer = Rect(-band, -band, x0 - RING_GAP - band, inner_top + band)
        for net, centre in track.items():
            pins[net] = ("metal2", Rect(outer.x0, centre - TRACK // 2, outer.x1, centre + TRACK // 2))
            tcl.paint("metal2", pins[net][1])
        return Drawn(outer, {net: pins[net] for net in self.ports})

    def layout(self):
        tcl = Tcl(self.name)
        tcl.pins(self.draw(tcl), self.ports)
        return tcl

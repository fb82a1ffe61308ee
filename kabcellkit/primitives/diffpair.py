# ============================================================================
# diffpair.py  Common-centroid nfet_01v8 pair in two rows
# ============================================================================

from ..magic import GRID_NM, Drawn, Rect, Tcl, units
from .base import ParameterError, Primitive
from .guardring import GuardRing
from .mos import Mos

# ----------------------------------------------------------------------------
# Routing grid, internal units (5 nm)
# ----------------------------------------------------------------------------
GAP = 80            # diffusion to diffusion between units
TRACK = 64          # met2 track and via pad width
PITCH = 100         # track to track
VIA = 52            # via1 as Magic draws it
MARGIN = 100        # clearance inside the ring

# Side A is the INP device with its drain on OUTN, side B the INN device
SIDES = {"A": ("INP", "OUTN"), "B": ("INN", "OUTP")}


def via(tcl, x, y):
    tcl.paint("metal1", Rect.centred(x, y, TRACK, TRACK))
    tcl.paint("via1", Rect.centred(x, y, VIA, VIA))


def strap(tcl, terminal, y):
    """A met1 run from a terminal to the met2 track at y, with its via."""
    low, high = min(terminal.y0, y - TRACK // 2), max(terminal.y1, y + TRACK // 2)
    tcl.paint("metal1", Rect(terminal.x0, low, terminal.x1, high))
    via(tcl, (terminal.x0 + terminal.x1) // 2, y)


class DiffPair(Primitive):
    required = ("w", "l", "units")
    template = "diffpair.spice.j2"
    ports = ["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"]

    def __init__(self, name, kit="sky130A", dummies=1, ring_width=0.34, **parameters):
        super().__init__(name, kit, dummies=dummies, ring_width=ring_width, **parameters)

    def check_parameters(self):
        self.check_size("nfet_01v8")
        self.check_number("units", 2, integer=True)
        if self.units % 2:
            raise ParameterError(f"{self.name}: {self.units} units per side is odd, "
                                 "which ABBA/BAAB rows cannot place")
        self.check_number("dummies", 1, integer=True)
        self.check_number("ring_width", 0.34)
        self.check_grid("ring_width")

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    def rows(self):
        """The two rows of sides, ABBA over BAAB, without dummies."""
        top = ("ABBA" * self.units)[:self.units]
        bottom = "".join("B" if side == "A" else "A" for side in top)
        return [top, bottom]

    def unit(self, name):
        # generator cells of a whole block share one namespace
        return Mos(f"{self.name}_{name}", self.kit, device="nfet_01v8", w=self.w, l=self.l)

    def units_list(self):
        result = []
        count = {"A": 0, "B": 0}
        for row in self.rows():
            for side in row:
                count[side] += 1
                gate, drain = SIDES[side]
                result.append({"name": f"M{side}{count[side]}", "side": side,
                               "gate": gate, "drain": drain, "source": "TAIL"})
        for number in range(1, 2 * 2 * self.dummies + 1):
            result.append({"name": f"MD{number}", "side": "D",
                           "gate": "VSS", "drain": "VSS", "source": "VSS"})
        return result

    def context(self):
        return dict(self.parameters, name=self.name, rows=self.rows(), units=self.units_list())

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def draw(self, tcl):
        """Draws the pair, its routing and its ring into tcl; returns the ring's outer box and the
        met2 tracks of its nets."""
        self.check()
        sample = self.unit("sample")
        width, height = sample.size()
        pitch = width + GAP
        columns = self.units + 2 * self.dummies

        # tracks, bottom to top
        y = MARGIN + TRACK // 2
        track = {}
        for name in ("INP_b", "INN_b"):
            track[name] = y
            y += PITCH
        row_bottom = y - PITCH + TRACK // 2 + MARGIN
        y = row_bottom + height + MARGIN + TRACK // 2
        for name in ("OUTP_b", "OUTN_b", "TAIL", "OUTP_a", "OUTN_a"):
            track[name] = y
            y += PITCH
        row_top = y - PITCH + TRACK // 2 + MARGIN
        y = row_top + height + MARGIN + TRACK // 2
        for name in ("INP_a", "INN_a"):
            track[name] = y
            y += PITCH
        inner_top = y - PITCH + TRACK // 2 + MARGIN

        # side columns and unit columns, left to right
        column = {"INP": MARGIN + TRACK // 2, "OUTN": MARGIN + TRACK // 2 + PITCH}
        first = column["OUTN"] + TRACK // 2 + MARGIN
        last = first + (columns - 1) * pitch + width
        column["OUTP"] = last + MARGIN + TRACK // 2
        column["INN"] = column["OUTP"] + PITCH
        inner_right = column["INN"] + TRACK // 2 + MARGIN
        left, right = column["INP"] - TRACK // 2, column["INN"] + TRACK // 2

        for name, centre in track.items():
            tcl.paint("metal2", Rect(left, centre - TRACK // 2, right, centre + TRACK // 2))
        spans = {"INP": ("INP_b", "INP_a"), "INN": ("INN_b", "INN_a"),
                 "OUTN": ("OUTN_b", "OUTN_a"), "OUTP": ("OUTP_b", "OUTP_a")}
        for net, (low, high) in spans.items():
            x = column[net]
            tcl.paint("metal1", Rect(x - TRACK // 2, track[low] - TRACK // 2, x + TRACK // 2, track[high] + TRACK // 2))
            via(tcl, x, track[low])
            via(tcl, x, track[high])

        # units
        ring_width = units(self.ring_width)
        number = 0
        upper, lower = self.rows()
        for row, y0, gate, suffix in ((upper, row_top, "top", "a"), (lower, row_bottom, "bottom", "b")):
            sides = "D" * self.dummies + row + "D" * self.dummies
            for position, side in enumerate(sides):
                number += 1
                x0 = first + position * pitch
                device = self.unit(f"{side}{number}")
                if side == "D":
                    terminals = device.draw(tcl, x0, y0, gate, dummy=True)
                    box = terminals["box"]
                    if position < self.dummies:
                        tcl.paint("locali", Rect(-ring_width // 2, box.y0, box.x1, box.y1))
                    else:
                        tcl.paint("locali", Rect(box.x0, box.y0, inner_right + ring_width // 2, box.y1))
                    continue
                terminals = device.draw(tcl, x0, y0, gate)
                gate_net, drain_net = SIDES[side]
                strap(tcl, terminals["G"], track[f"{gate_net}_{suffix}"])
                strap(tcl, terminals["S"], track["TAIL"])
                strap(tcl, terminals["D"], track[f"{drain_net}_{suffix}"])

        ring = GuardRing(f"{self.name}_ring", self.kit, kind="p", net="VSS", width=self.ring_width,
                         box=(0, 0, inner_right * GRID_NM / 1000, inner_top * GRID_NM / 1000))
        drawn = ring.draw(tcl)
        for net, name in (("INP", "INP_a"), ("INN", "INN_a"), ("OUTP", "OUTP_a"),
                          ("OUTN", "OUTN_a"), ("TAIL", "TAIL")):
            centre = track[name]
            drawn.pins[net] = ("metal2", Rect(left, centre - TRACK // 2, right, centre + TRACK // 2))
        return drawn

    def layout(self):
        tcl = Tcl(self.name)
        tcl.pins(self.draw(tcl), self.ports)
        return tcl

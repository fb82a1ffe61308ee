# ============================================================================
# resstring.py  Serpentine string of equal poly resistor segments
# ============================================================================

from ..magic import GRID_NM, Rect, Tcl, units
from .base import ParameterError, Primitive
from .guardring import GuardRing

WIDTHS = (0.35, 0.69, 1.41)

# The generator's lmin of 0.5 um draws a body of 0.34 um, which fails P+
# poly.1a (0.35 um), so the shortest legal segment is one step longer.
MINIMUM_L = 0.51

# ----------------------------------------------------------------------------
# Generator cell, internal units (5 nm)
# ----------------------------------------------------------------------------
# The generator draws the body 0.16 um shorter than l and a 2.16 um contact
# head at each end. Its met1 pads sit 10 units inside the sides, 6 units
# inside the ends, and are 421 units long.
HEADS = 2 * 432 - 32
PAD_SIDE = 10
PAD_END = 6
PAD_LENGTH = 421

GAP = 96            # segment to segment, the generator's own res_spacing
MARGIN = 100        # clearance inside the ring, above the 0.48 um poly.9
TRACK = 64          # met2 pin and via pad width
VIA = 52            # via1 as Magic draws it
RING_WIDTH = 0.34

# ----------------------------------------------------------------------------
# Nominal models
# ----------------------------------------------------------------------------
# Figures of sky130_fd_pr__res_high_po and sky130_fd_pr__res_xhigh_po in
# combined/continuous/models_resistors.spice with the tt parameters, at the
# models' tnom. Widths and lengths are in um.

SHEET = {"res_high_po": 325.0, "res_xhigh_po": 2000.0}


def narrowing(w):
    """Current crowding term that both models subtract below 0.69 um."""
    return 0.0672 * max(0.69 - w, 0)


def high_po(w, l, sheet):
    width = w - 0.001 - narrowing(w)
    # one head only, at the r0 end
    return sheet * (l + 0.247) / width + 345.8312 / (width + 0.1558)


def xhigh_po(w, l, sheet):
    width = w - 0.056 - narrowing(w)
    return sheet * (l - 0.0592) / width + 2 * 188.2 / (width + 1.41)


SEGMENT = {"res_high_po": high_po, "res_xhigh_po": xhigh_po}


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


class ResString(Primitive):
    required = ("device", "w", "segment_l", "segments", "dummies")
    template = "resstring.spice.j2"
    ports = ["A", "B", "VSS"]

    def __init__(self, name, kit="sky130A", device="res_high_po", w=0.35, dummies=1, **parameters):
        super().__init__(name, kit, device=device, w=w, dummies=dummies, **parameters)

    def check_parameters(self):
        if self.device not in SEGMENT:
            raise ParameterError(f"{self.name}: device {self.device!r} is not one of {sorted(SEGMENT)}")
        self.check_number("w")
        matches = [width for width in WIDTHS if abs(self.w - width) < 1e-9]
        if not matches:
            raise ParameterError(f"{self.name}: w = {self.w} is not one of the kit's widths {WIDTHS}")
        self.parameters["w"] = matches[0]
        self.check_number("segment_l", MINIMUM_L)
        self.check_grid("segment_l")
        # The generator centres each segment, so an odd number of 5 nm steps
        # would put its ends off the grid and Magic would round the body.
        if abs(round(self.segment_l * 100) - self.segment_l * 100) > 1e-6:
            raise ParameterError(f"{self.name}: segment_l = {self.segment_l} is off the 10 nm grid "
                                 "that the generator needs to centre a segment")
        self.check_number("segments", 1, integer=True)
        self.check_number("dummies", 1, integer=True)

    # ------------------------------------------------------------------------
    # Netlist and value
    # ------------------------------------------------------------------------

    def model(self):
        return f"sky130_fd_pr__{self.device}_{self.w:.2f}".replace(".", "p")

    def chain(self):
        """The segments in series order, each with its two ends."""
        nets = ["A"] + [f"n{number}" for number in range(1, self.segments)] + ["B"]
        return [{"name": f"R{number + 1}", "ends": (nets[number], nets[number + 1])}
                for number in range(self.segments)]

    def context(self):
        return dict(self.parameters, name=self.name, model=self.model(), length=um(self.segment_l),
                    chain=self.chain(),
                    dummy_names=[f"D{number}" for number in range(1, 2 * self.dummies + 1)])

    def value(self, sheet=None):
        """Nominal resistance from A to B in ohms; sheet overrides the body's ohms per square."""
        self.check()
        sheet = SHEET[self.device] if sheet is None else sheet
        return self.segments * SEGMENT[self.device](self.w, self.segment_l, sheet)

    # ------------------------------------------------------------------------
    # Geometry
    # ------------------------------------------------------------------------

    def size(self):
        """Width and height of one generator cell in internal units."""
        return units(self.w), units(self.segment_l) + HEADS

    def pads(self, x, y):
        """The met1 pads at the bottom and top of a segment placed at (x, y)."""
        width, height = self.size()
        return (Rect(x + PAD_SIDE, y + PAD_END, x + width - PAD_SIDE, y + PAD_END + PAD_LENGTH),
                Rect(x + PAD_SIDE, y + height - PAD_END - PAD_LENGTH, x + width - PAD_SIDE, y + height - PAD_END))

    def columns(self):
        """Kind of each column left to right: D for a dummy, R for a segment."""
        return "D" * self.dummies + "R" * self.segments + "D" * self.dummies

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def draw(self, tcl):
        """Draws the string, its joins and its ring into tcl; returns the ring's outer box, the
        met2 pins of the two ends and the ring's band."""
        self.check()
        width, height = self.size()
        pitch = width + GAP
        ring_width = units(RING_WIDTH)
        inner_right = 2 * MARGIN + len(self.columns()) * pitch - GAP
        inner_top = 2 * MARGIN + height

        # segments and dummies, all in the same orientation
        pads = []
        count = {"D": 0, "R": 0}
        for position, kind in enumerate(self.columns()):
            count[kind] += 1
            x = MARGIN + position * pitch
            # instance names carry the string's own, so two strings can share a parent
            tcl.device(self.model(), f"{self.name}_{kind}{count[kind]}", x, MARGIN, {
                "w": um(self.w), "l": um(self.segment_l), "m": 1, "nx": 1,
                "guard": 0, "vias": 1, "full_metal": 1,
            })
            pads.append(self.pads(x, MARGIN))

        # joins, alternately top and bottom
        segments = pads[self.dummies:self.dummies + self.segments]
        for number in range(self.segments - 1):
            end = 1 if number % 2 == 0 else 0
            first, second = segments[number][end], segments[number + 1][end]
            tcl.paint("metal1", Rect(first.x0, first.y0, second.x1, first.y1))

        # dummy ends to the ring on both sides
        innermost_left = pads[self.dummies - 1]
        innermost_right = pads[self.dummies + self.segments]
        for end in (0, 1):
            left, right = innermost_left[end], innermost_right[end]
            tcl.paint("metal1", Rect(-ring_width // 2, left.y0, left.x1, left.y1))
            tcl.paint("metal1", Rect(right.x0, right.y0, inner_right + ring_width // 2, right.y1))

        ring = GuardRing(f"{self.name}_ring", self.kit, kind="p", net="VSS", width=RING_WIDTH,
                         box=(0, 0, inner_right * GRID_NM / 1000, inner_top * GRID_NM / 1000))
        drawn = ring.draw(tcl)
        last_end = 1 if self.segments % 2 else 0
        drawn.pins["A"] = ("metal2", self.pin(tcl, segments[0][0]))
        drawn.pins["B"] = ("metal2", self.pin(tcl, segments[-1][last_end]))
        return drawn

    @staticmethod
    def pin(tcl, pad):
        """A via up from a pad and a met2 strip along it."""
        x, y = (pad.x0 + pad.x1) // 2, (pad.y0 + pad.y1) // 2
        tcl.paint("metal1", Rect.centred(x, y, TRACK, TRACK))
        tcl.paint("via1", Rect.centred(x, y, VIA, VIA))
        strip = Rect(x - TRACK // 2, pad.y0, x - TRACK // 2 + TRACK, pad.y1)
        tcl.paint("metal2", strip)
        return strip

    def layout(self):
        tcl = Tcl(self.name)
        tcl.pins(self.draw(tcl), self.ports)
        return tcl

# ============================================================================
# pnparray.py  Common-centroid pnp_05v5 array in one ring
# ============================================================================

from ..magic import GRID_NM, Rect, Tcl, units
from .base import ParameterError, Primitive
from .diffpair import TRACK, via
from .guardring import GuardRing

DEVICE = "pnp_05v5_W3p40L3p40"
OUTER = (0, 8)

# ----------------------------------------------------------------------------
# Kit cell, internal units (5 nm) from its lower left corner
# ----------------------------------------------------------------------------
# The fixed cell holds its own collector ring of p-tap on li, 26 units inside
# its box, and a base ring of n-tap on li around the emitter's met1 square.
# At the generator's own array step the collector taps of two neighbours
# abut, and the array's ring is drawn to abut them in the same way.
CELL = 1340
STEP = 1288
TAP_INSET = 26
EMITTER_CENTRE = 670

# Base contact row on the top side of the base ring, which has no met1
BASE_CONTACT = Rect(300, 1098, 1040, 1132)
BASE_STRIP = Rect(280, 1083, 1060, 1147)

# ----------------------------------------------------------------------------
# Routing, internal units
# ----------------------------------------------------------------------------
# Met2 tracks run along each row. The outer emitters of the middle row join
# the met1 columns between the cells, over the abutted collector taps, so the
# centre emitter's own track leaves over its left neighbour alone.
E8_Y = 520
E1_Y = 820
BASE_Y = 1115
EDGE_COLUMN = 92                    # over the outer collector tap, 34 units inside the ring's met1
GAP_COLUMN = STEP + TAP_INSET       # middle of two abutted collector taps


class PnpArray(Primitive):
    required = ("outer", "ring_width")
    template = "pnparray.spice.j2"

    def __init__(self, name, kit="sky130A", outer=8, ring_width=0.34, **parameters):
        super().__init__(name, kit, outer=outer, ring_width=ring_width, **parameters)

    @property
    def ports(self):
        return ["E1", "E8", "B", "VSS"] if self.parameters.get("outer") else ["E1", "B", "VSS"]

    def check_parameters(self):
        self.check_number("outer", 0, integer=True)
        if self.outer not in OUTER:
            raise ParameterError(f"{self.name}: outer = {self.outer} is not one of {OUTER}, "
                                 "a lone device or the eight around the centre of a 3 x 3 array")
        self.check_number("ring_width", 0.34)
        self.check_grid("ring_width")

    def context(self):
        return dict(self.parameters, name=self.name, ports=self.ports, model=f"sky130_fd_pr__{DEVICE}")

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    def size(self):
        """Devices along each side of the array."""
        return 3 if self.outer else 1

    def units_list(self):
        """Each device's name, row and column; Q0 is the centre."""
        size = self.size()
        centre = size // 2
        result = []
        number = 0
        for row in range(size):
            for column in range(size):
                if (row, column) == (centre, centre):
                    name = "Q0"
                else:
                    number += 1
                    name = f"Q{number}"
                result.append({"name": name, "row": row, "column": column})
        return result

    def span(self):
        """Side of the array of kit cells in internal units."""
        return (self.size() - 1) * STEP + CELL

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def draw(self, tcl):
        """Draws the devices, their routing and the ring into tcl; returns the ring's outer box
        and the met2 tracks of the nets."""
        self.check()
        size = self.size()
        centre = size // 2
        span = self.span()
        left, right = EDGE_COLUMN, span - EDGE_COLUMN

        def track(y, x0, x1):
            rect = Rect(x0 - TRACK // 2, y - TRACK // 2, x1 + TRACK // 2, y + TRACK // 2)
            tcl.paint("metal2", rect)
            return rect

        def column(x, y0, y1):
            tcl.paint("metal1", Rect(x - TRACK // 2, y0 - TRACK // 2, x + TRACK // 2, y1 + TRACK // 2))

        # devices and their base contacts
        for unit in self.units_list():
            x, y = unit["column"] * STEP, unit["row"] * STEP
            tcl.device(f"sky130_fd_pr__{DEVICE}", f"{self.name}_{unit['name']}", x, y, {})
            tcl.paint("locali", BASE_CONTACT.moved(x, y))
            tcl.paint("viali", BASE_CONTACT.moved(x, y))
            tcl.paint("metal1", BASE_STRIP.moved(x, y))

        # bases, one track a row
        pins = {}
        for row in range(size):
            y = row * STEP + BASE_Y
            pins["B"] = track(y, left, right)
            for position in range(size):
                via(tcl, position * STEP + EMITTER_CENTRE, y)
            if self.outer:
                via(tcl, left, y)
                via(tcl, right, y)
        if self.outer:
            column(left, BASE_Y, (size - 1) * STEP + BASE_Y)
            column(right, BASE_Y, (size - 1) * STEP + BASE_Y)

        # outer emitters: whole rows above and below, stubs to the gap columns in the middle row
        if self.outer:
            gaps = [GAP_COLUMN, STEP + GAP_COLUMN]
            for row in (0, size - 1):
                y = row * STEP + E8_Y
                pins["E8"] = track(y, left, right)
                for position in range(size):
                    via(tcl, position * STEP + EMITTER_CENTRE, y)
                for x in gaps:
                    via(tcl, x, y)
            y = centre * STEP + E8_Y
            for emitter, gap in ((EMITTER_CENTRE, gaps[0]), ((size - 1) * STEP + EMITTER_CENTRE, gaps[1])):
                track(y, min(emitter, gap), max(emitter, gap))
                via(tcl, emitter, y)
                via(tcl, gap, y)
            for x in gaps:
                column(x, E8_Y, (size - 1) * STEP + E8_Y)

        # centre emitter, out to the left edge
        y = centre * STEP + E1_Y
        emitter = centre * STEP + EMITTER_CENTRE
        pins["E1"] = track(y, left, emitter if self.outer else right)
        via(tcl, emitter, y)

        # one ring whose tap abuts the collector taps of the outer cells
        inset = TAP_INSET * GRID_NM / 1000
        far = (span - TAP_INSET) * GRID_NM / 1000
        ring = GuardRing(f"{self.name}_ring", self.kit, kind="p", net="VSS", width=self.ring_width,
                         box=(inset, inset, far, far))
        drawn = ring.draw(tcl)
        for net in ("E1", "E8", "B"):
            if net in pins:
                drawn.pins[net] = ("metal2", pins[net])
        return drawn

    def layout(self):
        tcl = Tcl(self.name)
        tcl.pins(self.draw(tcl), self.ports)
        return tcl

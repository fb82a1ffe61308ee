# ============================================================================
# floorplan.py  Placement and wiring between the blocks of a cell
# ============================================================================

from kabcellkit.magic import PAD, WIRE, LayoutError, Rect, Tcl, centre, stack, units, wire
from kabcellkit.primitives.diffpair import GAP

# ----------------------------------------------------------------------------
# Grid, internal units (5 nm)
# ----------------------------------------------------------------------------
ROW_GAP    = 200        # ring to ring between stacked blocks
SIDE_GAP   = 200        # ring to ring side by side
EDGE_CLEAR = 60         # a column's via from the end of its track
BAND       = units(0.34)
HALF_TRACK = 32
VIA1       = 52
COLUMN_PITCH = 200      # met3 columns side by side, 0.5 um between via pads
MET3_SPACE   = 60


# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

def lanes(requests, pitch=COLUMN_PITCH):
    """x of each column in request order, (low, high, bottom, top) each.

    A column takes the least x in its range that keeps pitch from every
    column placed before it whose span overlaps its own.
    """
    placed = []
    for low, high, bottom, top in requests:
        if high < low:
            raise LayoutError(f"a column's range {low} to {high} is empty")
        x = low
        moved = True
        while moved:
            moved = False
            for other, other_bottom, other_top in placed:
                if other_bottom < top and bottom < other_top and abs(x - other) < pitch:
                    x = other + pitch
                    moved = True
        if x > high:
            raise LayoutError(f"no room for a column between {low} and {high}")
        placed.append((x, bottom, top))
    return [x for x, _, _ in placed]


def upright(pin):
    _, rect = pin
    return rect.height > rect.width


def reach(pin):
    """Range of x where a column may land on a pin."""
    _, rect = pin
    if upright(pin):
        middle = centre(rect)[0]
        return middle, middle
    return rect.x0 + EDGE_CLEAR, rect.x1 - EDGE_CLEAR


def span(pins):
    heights = [centre(rect)[1] for _, rect in pins]
    margin = PAD // 2 + MET3_SPACE // 2
    return min(heights) - margin, max(heights) + margin


def branch(tcl, pin, x):
    """A horizontal met2 track out of an upright pin at its middle, to a column at x."""
    layer, rect = pin
    middle_x, middle_y = centre(rect)
    track = Rect(min(middle_x, x - EDGE_CLEAR), middle_y - HALF_TRACK,
                 max(middle_x, x + EDGE_CLEAR), middle_y + HALF_TRACK)
    tcl.paint(layer, track)
    return layer, track


def lengthen(tcl, pin, x):
    """A horizontal met2 track run on either way to a column at x."""
    layer, rect = pin
    longer = Rect(min(rect.x0, x - EDGE_CLEAR), rect.y0, max(rect.x1, x + EDGE_CLEAR), rect.y1)
    tcl.paint(layer, longer)
    return layer, longer


class Floorplan:
    """Helpers of a cell drawn flat from blocks that each carry their own ring."""

    name = "cell"

    # ------------------------------------------------------------------------
    # Units of a pair, a tail, two strings and two device rows
    # ------------------------------------------------------------------------

    def check(self):
        for part in (self.pair, self.tail, *self.resistors):
            part.check()
        for row in (self.followers, self.switches):
            for mos, _ in row.devices:
                mos.check()

    def unit_spice(self, about, strings):
        """The unit's subcircuit after those of its parts; strings holds each string's two nets."""
        self.check()
        lines = [f"* {self.name}: {about}",
                 f".subckt {self.name} {' '.join(self.ports)}",
                 f"XPAIR INP INN OUTP OUTN TAIL VSS {self.pair.name}",
                 f"XTAIL TAIL VBN VSS {self.tail.name}",
                 *self.followers.spice_lines(),
                 *self.switches.spice_lines(),
                 *[f"X{resistor.name.split('_')[-1].upper()} {a} {b} VSS {resistor.name}"
                   for resistor, (a, b) in zip(self.resistors, strings)],
                 f".ends {self.name}"]
        parts = [self.pair.spice(), self.tail.spice(), *(resistor.spice() for resistor in self.resistors)]
        return "".join(parts) + "\n".join(lines) + "\n"

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    @staticmethod
    def measure(part):
        """Outer box of a part drawn on its own, to place it."""
        return part.draw(Tcl("probe")).outer

    def place(self, tcl, part, x, y):
        """Draws part with its outer lower left corner at (x, y)."""
        outer = self.measure(part)
        dx, dy = x - outer.x0, y - outer.y0
        with tcl.moved(dx, dy):
            drawn = part.draw(tcl)
        return drawn.moved(dx, dy)

    def spread(self, row, right):
        """Device gap that brings a row's outer right edge to right."""
        count = len(row.devices)
        saved = row.gap
        row.gap = 0
        narrow = self.measure(row).width
        row.gap = saved
        if count < 2:
            return saved
        return max(GAP, (right - narrow) // (count - 1))

    @staticmethod
    def free_x(pin, share):
        """A point along a horizontal met2 track, share of the way from its left end."""
        _, rect = pin
        return rect.x0 + EDGE_CLEAR + round(share * (rect.width - 2 * EDGE_CLEAR))

    @staticmethod
    def extend(tcl, pin, x):
        """A horizontal met2 track run on to the right far enough for a column at x."""
        layer, rect = pin
        reach = x + EDGE_CLEAR
        if reach <= rect.x1:
            return pin
        longer = Rect(rect.x0, rect.y0, reach, rect.y1)
        tcl.paint(layer, longer)
        return layer, longer

    def column(self, tcl, net, first, second, x):
        """A met3 column at x joining two met2 tracks, with a via stack on each."""
        for layer, rect in (first, second):
            if layer != "metal2":
                raise LayoutError(f"{self.name}: {net} pin is on {layer}, not metal2")
            inside_x = rect.x0 + EDGE_CLEAR <= x <= rect.x1 - EDGE_CLEAR
            if not inside_x and rect.width < rect.height:
                inside_x = rect.x0 <= x <= rect.x1
            if not inside_x:
                raise LayoutError(f"{self.name}: {net} column at x = {x} misses its pin {rect}")
        points = []
        for layer, rect in (first, second):
            y = centre(rect)[1]
            stack(tcl, x, y, "metal2", "metal3")
            points.append((x, y))
        wire(tcl, "metal3", *points)

    def trunk(self, tcl, net, pins, x):
        """A met3 column at x joining any number of met2 pins, a via stack on each."""
        for layer, rect in pins:
            if layer != "metal2":
                raise LayoutError(f"{self.name}: {net} pin is on {layer}, not metal2")
            low, high = reach((layer, rect))
            if not low <= x <= high:
                raise LayoutError(f"{self.name}: {net} column at x = {x} misses its pin {rect}")
        heights = sorted(centre(rect)[1] for _, rect in pins)
        for y in heights:
            stack(tcl, x, y, "metal2", "metal3")
        wire(tcl, "metal3", (x, heights[0]), (x, heights[-1]))

    def route(self, tcl, columns):
        """One trunk per (net, pins, x); a column whose x is None takes the least free x that all its pins reach."""
        requests = []
        for net, pins, x in columns:
            ranges = [reach(pin) for pin in pins]
            low, high = (x, x) if x is not None else (max(r[0] for r in ranges), min(r[1] for r in ranges))
            requests.append((low, high, *span(pins)))
        for (net, pins, _), x in zip(columns, lanes(requests)):
            self.trunk(tcl, net, pins, x)

    def spur(self, tcl, net, bus, pin, x):
        """A met4 run out of the end of a met4 bus to x, then along x to a met2 pin, with a
        via stack down to the pin."""
        (bus_layer, rect), (pin_layer, target) = bus, pin
        if bus_layer != "metal4":
            raise LayoutError(f"{self.name}: {net} bus is on {bus_layer}, not metal4")
        if pin_layer != "metal2":
            raise LayoutError(f"{self.name}: {net} pin is on {pin_layer}, not metal2")
        if not target.x0 <= x <= target.x1:
            raise LayoutError(f"{self.name}: {net} spur at x = {x} misses its pin {target}")

        # the bus goes on at its own width past whichever end is nearer x
        half = WIRE // 2
        if x + half > rect.x1:
            tcl.paint("metal4", Rect(rect.x1, rect.y0, x + half, rect.y1))
        elif x - half < rect.x0:
            tcl.paint("metal4", Rect(x - half, rect.y0, rect.x0, rect.y1))
        end = (x, centre(target)[1])
        wire(tcl, "metal4", (x, centre(rect)[1]), end)
        stack(tcl, *end, "metal2", "metal4")

    # ------------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------------

    @staticmethod
    def bridge(tcl, lower, upper):
        """Joins the top band of one ring to the bottom band of the ring above on met1."""
        x0 = max(lower.outer.x0, upper.outer.x0)
        tcl.paint("metal1", Rect(x0, lower.outer.y1 - BAND, x0 + 4 * BAND, upper.outer.y0 + BAND))

    @staticmethod
    def drop(tcl, pin, below):
        """A met2 run from a track's left end, out at the cell's left edge, down to a ring's top band."""
        _, track = pin
        x = below.outer.x0 + BAND // 2
        tcl.paint("metal2", Rect(x - HALF_TRACK, track.y0, track.x0 + HALF_TRACK, track.y1))
        tcl.paint("metal2", Rect(x - HALF_TRACK, below.outer.y1 - BAND, x + HALF_TRACK, track.y1))
        tcl.paint("via1", Rect.centred(x, below.outer.y1 - BAND // 2, VIA1, VIA1))

    def riser(self, tcl, pin, start, ring):
        """A met2 run from a track's right end, out past its block, up to a ring's bottom band."""
        _, track = pin
        x = start.outer.x1 + SIDE_GAP // 2
        if not ring.outer.x0 + BAND <= x <= ring.outer.x1 - BAND:
            raise LayoutError(f"{self.name}: the riser at {x} misses the ring above")
        tcl.paint("metal2", Rect(track.x1 - HALF_TRACK, track.y0, x + HALF_TRACK, track.y1))
        tcl.paint("metal2", Rect(x - HALF_TRACK, track.y0, x + HALF_TRACK, ring.outer.y0 + BAND))
        tcl.paint("via1", Rect.centred(x, ring.outer.y0 + BAND // 2, VIA1, VIA1))

    def link(self, tcl, left, right):
        """Joins two rings side by side on met1 along the higher of their bottom bands."""
        y0 = max(left.outer.y0, right.outer.y0)
        if y0 + BAND > min(left.outer.y1, right.outer.y1):
            raise LayoutError(f"{self.name}: rings side by side do not overlap in height")
        tcl.paint("metal1", Rect(left.outer.x1 - BAND, y0, right.outer.x0 + BAND, y0 + BAND))

# ============================================================================
# mirror.py  Interdigitated current mirror in one row
# ============================================================================

import math
from fractions import Fraction

from ..magic import GRID_NM, Drawn, Rect, Tcl, units
from .base import ParameterError, Primitive
from .diffpair import GAP, MARGIN, PITCH, TRACK, strap, via
from .guardring import CONTACT, CORNER_GAP, LAYERS, GuardRing
from .mos import Mos

RESERVED = ("G", "S")
RING_KIND = {"nfet_01v8": "p", "pfet_01v8": "n"}


# ----------------------------------------------------------------------------
# Row placement
# ----------------------------------------------------------------------------

def offset(total, positions):
    """Distance of a centroid from the row's centre, exactly."""
    return abs(Fraction(2 * sum(positions) - len(positions) * (total - 1), 2 * len(positions)))


def _score(row, counts):
    """Worst and summed centroid distance of a row."""
    places = {name: [] for name in counts}
    for position, name in enumerate(row):
        places[name].append(position)
    distances = [offset(len(row), places[name]) for name in counts]
    return max(distances), sum(distances)


def _least(counts):
    """The score below which no row of these counts can go."""
    # An odd branch in an even row is half a pitch off, shared over its units.
    even = sum(counts.values()) % 2 == 0
    distances = [Fraction(1, 2 * count) if even and count % 2 else Fraction(0) for count in counts.values()]
    return max(distances), sum(distances)


def _spread(counts, length):
    """Evenly interleaved list of the given counts."""
    slots = []
    for index, (name, count) in enumerate(counts.items()):
        slots += [(Fraction(2 * k + 1, 2 * count) * length, index, name) for k in range(count)]
    return [name for _, _, name in sorted(slots)]


def arrange(counts):
    """Row of branch names whose centroids lie as near the centre as the counts allow."""
    halves = {name: count // 2 for name, count in counts.items() if count >= 2}
    half = _spread(halves, sum(halves.values()))

    # one unit of each odd branch in the middle, the fewest-unit branches innermost
    odd = sorted((name for name, count in counts.items() if count % 2), key=lambda name: counts[name])
    centre = Fraction(len(odd) - 1, 2)
    slots = sorted(range(len(odd)), key=lambda slot: (abs(slot - centre), slot))
    middle = [None] * len(odd)
    for slot, name in zip(slots, odd):
        middle[slot] = name
    row = half + middle + half[::-1]

    # Several odd branches cannot all sit on the centre, so unit swaps are
    # tried until no swap brings the worst centroid, then the sum, closer.
    floor = _least(counts)
    best = _score(row, counts)
    while best > floor:
        found = None
        for first in range(len(row)):
            for second in range(first + 1, len(row)):
                if row[first] == row[second]:
                    continue
                row[first], row[second] = row[second], row[first]
                score = _score(row, counts)
                row[first], row[second] = row[second], row[first]
                if score < best and (found is None or (score, second - first) < found[0]):
                    found = ((score, second - first), first, second)
        if found is None:
            break
        (best, _), first, second = found
        row[first], row[second] = row[second], row[first]
    return row


# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------

class Mirror(Primitive):
    required = ("device", "w", "l", "branches")
    template = "mirror.spice.j2"

    def __init__(self, name, kit="sky130A", device="nfet_01v8", diode=None, dummies=1,
                 ring_width=0.34, rows=1, **parameters):
        super().__init__(name, kit, device=device, diode=diode, dummies=dummies,
                         ring_width=ring_width, rows=rows, **parameters)

    @property
    def ports(self):
        branches = self.parameters.get("branches") or {}
        return list(branches) + ([] if self.diode is not None else ["G"]) + ["S"]

    @property
    def gate_net(self):
        return "G" if self.diode is None else self.diode

    def check_parameters(self):
        if self.device not in RING_KIND:
            raise ParameterError(f"{self.name}: device {self.device!r} is not one of {sorted(RING_KIND)}")
        self.check_size(self.device)
        self.check_branches()
        if self.diode is not None and self.diode not in self.branches:
            raise ParameterError(f"{self.name}: diode {self.diode!r} names no branch")
        self.check_number("dummies", 1, integer=True)
        self.check_number("ring_width", 0.34)
        self.check_grid("ring_width")
        self.check_number("rows", 1, integer=True)
        uneven = [name for name, count in self.branches.items() if count % self.rows]
        if uneven:
            raise ParameterError(f"{self.name}: rows = {self.rows} does not divide the units of "
                                 f"{', '.join(uneven)}")

    def check_branches(self):
        branches = self.branches
        if not isinstance(branches, dict) or not branches:
            raise ParameterError(f"{self.name}: branches {branches!r} is not a non-empty table of counts")
        # SPICE and netgen fold case, so names are compared folded.
        seen = {reserved.upper(): reserved for reserved in RESERVED}
        counts = {}
        for name, count in branches.items():
            if not isinstance(name, str) or not name.isidentifier():
                raise ParameterError(f"{self.name}: branches name {name!r} is not a plain identifier")
            if name.upper() in seen:
                raise ParameterError(f"{self.name}: branches name {name!r} clashes with {seen[name.upper()]}")
            seen[name.upper()] = name
            if isinstance(count, bool) or not isinstance(count, (int, float)) or not math.isfinite(count):
                raise ParameterError(f"{self.name}: branches count {name} = {count!r} is not a number")
            if count != int(count) or count < 1:
                raise ParameterError(f"{self.name}: branches count {name} = {count} is not a whole number of 1 or more")
            counts[name] = int(count)
        self.parameters["branches"] = counts

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    def order(self):
        """The branch names row by row from the bottom, left to right, without dummies."""
        return [name for row in self.layout_rows() for name in row]

    def layout_rows(self):
        """Each row of branch names, bottom first. Every row holds its share of every branch
        in the same order, so the rows stack with their centroids in one column."""
        self.check()
        row = arrange({name: count // self.rows for name, count in self.branches.items()})
        return [list(row) for _ in range(self.rows)]

    def unit(self, name):
        # generator cells of a whole block share one namespace
        return Mos(f"{self.name}_{name}", self.kit, device=self.device, w=self.w, l=self.l)

    def units_list(self):
        result = []
        count = {name: 0 for name in self.branches}
        for branch in self.order():
            count[branch] += 1
            result.append({"name": f"{branch}_{count[branch]}", "drain": branch, "gate": self.gate_net})
        for number in range(1, 2 * self.dummies * self.rows + 1):
            result.append({"name": f"D{number}", "drain": "S", "gate": "S"})
        return result

    def context(self):
        return dict(self.parameters, name=self.name, ports=self.ports, row=self.order(),
                    units=self.units_list())

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def draw(self, tcl):
        """Draws the rows, their tracks and the ring into tcl; returns the ring's outer box and the
        met2 track of every port, those of the bottom row where there are several."""
        self.check()
        rows = self.layout_rows()
        width, height = self.unit("sample").size()
        pitch = width + GAP
        ring_width = units(self.ring_width)

        # Met1 columns left of the rows join each net's tracks: the diode's drain
        # to its gate track, and with several rows every branch and gate across them.
        if self.rows > 1:
            joined = [name for name in self.branches if name != self.diode] + ["G"]
        else:
            joined = ["G"] if self.diode is not None else []
        columns = {net: MARGIN + TRACK // 2 + index * PITCH for index, net in enumerate(joined)}
        first = max(columns.values()) + TRACK // 2 + MARGIN if columns else MARGIN
        last = first + (len(rows[0]) + 2 * self.dummies - 1) * pitch + width
        inner_right = last + MARGIN
        left, right = MARGIN, last
        ends = (-(ring_width // 2), inner_right + ring_width // 2)

        # each row: its tracks below, bottom to top, and its gate track above;
        # a tap strip between rows keeps every unit within latch-up reach of a tap
        bands = []
        strips = []
        y = MARGIN + TRACK // 2
        for index, _ in enumerate(rows):
            if index:
                strips.append(y - TRACK // 2 + ring_width // 2)
                y += ring_width + MARGIN
            track = {}
            for net in list(self.branches) + ["S"]:
                track[net] = y
                y += PITCH
            row_bottom = y - PITCH + TRACK // 2 + MARGIN
            track["G"] = row_bottom + height + MARGIN + TRACK // 2
            bands.append((track, row_bottom))
            y = track["G"] + TRACK + MARGIN
        inner_top = bands[-1][0]["G"] + TRACK // 2 + MARGIN

        # met2 tracks, each source track ending on vias in the ring's side bands
        lines = []
        for track, _ in bands:
            found = {net: Rect(left, centre - TRACK // 2, right, centre + TRACK // 2)
                     for net, centre in track.items()}
            found["S"] = Rect(ends[0] - TRACK // 2, track["S"] - TRACK // 2,
                              ends[1] + TRACK // 2, track["S"] + TRACK // 2)
            for rect in found.values():
                tcl.paint("metal2", rect)
            for x in ends:
                via(tcl, x, track["S"])
            lines.append(found)
        for net, x in columns.items():
            nets = [net, self.diode] if net == "G" and self.diode is not None else [net]
            heights = [track[name] for track, _ in bands for name in nets]
            tcl.paint("metal1", Rect(x - TRACK // 2, min(heights) - TRACK // 2,
                                     x + TRACK // 2, max(heights) + TRACK // 2))
            for height_y in heights:
                via(tcl, x, height_y)

        # units, every one with its gate on top and its source on the left
        count = {name: 0 for name in self.branches}
        spare = 0
        for row, (track, row_bottom) in zip(rows, bands):
            places = [None] * self.dummies + row + [None] * self.dummies
            for position, branch in enumerate(places):
                x0 = first + position * pitch
                if branch is None:
                    spare += 1
                    terminals = self.unit(f"D{spare}").draw(tcl, x0, row_bottom, "top", dummy=True)
                    box = terminals["box"]
                    if position < self.dummies:
                        tcl.paint("locali", Rect(-(ring_width // 2), box.y0, box.x1, box.y1))
                    else:
                        tcl.paint("locali", Rect(box.x0, box.y0, inner_right + ring_width // 2, box.y1))
                    continue
                count[branch] += 1
                terminals = self.unit(f"{branch}_{count[branch]}").draw(tcl, x0, row_bottom, "top")
                strap(tcl, terminals["G"], track["G"])
                strap(tcl, terminals["S"], track["S"])
                strap(tcl, terminals["D"], track[branch])

        diffusion, contact = LAYERS[RING_KIND[self.device]]
        for y in strips:
            strip = Rect(-(ring_width // 2), y - ring_width // 2, inner_right + ring_width // 2, y + ring_width // 2)
            tcl.paint(diffusion, strip)
            tcl.paint("locali", strip)
            cuts = Rect(CORNER_GAP, y - CONTACT // 2, inner_right - CORNER_GAP, y + CONTACT // 2)
            tcl.paint(contact, cuts)

        ring = GuardRing(f"{self.name}_ring", self.kit, kind=RING_KIND[self.device], net="S",
                         width=self.ring_width,
                         box=(0, 0, inner_right * GRID_NM / 1000, inner_top * GRID_NM / 1000))
        outer = ring.draw(tcl).outer
        pins = {net: ("metal2", lines[0][net]) for net in self.ports}
        return Drawn(outer, pins)

    def layout(self):
        tcl = Tcl(self.name)
        tcl.pins(self.draw(tcl), self.ports)
        return tcl

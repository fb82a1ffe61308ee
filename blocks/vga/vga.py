# ============================================================================
# vga.py  The whole VGA block from its units
# ============================================================================

import math
from contextlib import contextmanager

from kabcellkit.magic import GRID_NM, PAD, PAD5, VIAS, WIRE, Drawn, LayoutError, Rect, Tcl, centre, stack, wire

from .floorplan import EDGE_CLEAR

PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCTRL", "EN"]

# ----------------------------------------------------------------------------
# Signal path and bias
# ----------------------------------------------------------------------------
# Instance, unit, and the block's net on each of the unit's ports. The FGU
# gates sit at VB and the VGU gates at VCTRL through their couplings.
INSTANCES = [
    ("xseq",     "sequencer",  dict(EN="EN", PC="PC", PCB="PCB", ON="ON", ONB="ONB")),
    ("xbias",    "bias",       dict(ON="ON", ONB="ONB", VBN1="VBN1", VBN2="VBN2", VBN3="VBN3",
                                    VBN4="VBN4", IREF="IREF", VBL="VBL")),
    ("xreplica", "vb_replica", dict(VB="VB", IREF="IREF", ONB="ONB", PCB="PCB", PC="PC", ON="ON")),
    ("xcin",     "coupling",   dict(INP="INP", INN="INN", OUTP="G1P", OUTN="G1N", BIAS="VB")),
    ("xfgu1",    "fgu",        dict(INP="G1P", INN="G1N", OUTP="D1P", OUTN="D1N", VBN="VBN1")),
    ("xc1",      "coupling",   dict(INP="D1P", INN="D1N", OUTP="G2P", OUTN="G2N", BIAS="VCTRL")),
    ("xvgu1",    "vgu",        dict(INP="G2P", INN="G2N", OUTP="D2P", OUTN="D2N", VBL="VBL", VBN="VBN2")),
    ("xc2",      "coupling",   dict(INP="D2P", INN="D2N", OUTP="G3P", OUTN="G3N", BIAS="VB")),
    ("xfgu2",    "fgu",        dict(INP="G3P", INN="G3N", OUTP="D3P", OUTN="D3N", VBN="VBN3")),
    ("xc3",      "coupling",   dict(INP="D3P", INN="D3N", OUTP="G4P", OUTN="G4N", BIAS="VCTRL")),
    ("xvgu2",    "vgu",        dict(INP="G4P", INN="G4N", OUTP="OUTP", OUTN="OUTN", VBL="VBL", VBN="VBN4")),
]

# Every coupling's switches take PC and PCB, and every unit its supplies.
SHARED = dict(PC="PC", PCB="PCB", VDD="VDD", VSS="VSS")


class Vga:
    """The block of architecture section 4: four couplings, two FGUs, two VGUs, the bias,
    the VB replica and the sequencer, each a subcell."""

    ports = PORTS

    def __init__(self, units, name="vga"):
        self.name = name
        self.instances = []
        for instance, unit, nets in INSTANCES:
            if unit not in units:
                raise LayoutError(f"{name}: no unit cell {unit} for {instance}")
            self.instances.append((instance, units[unit]))
        self.nets = {instance: self.connect(instance, units[unit], nets) for instance, unit, nets in INSTANCES}

    def connect(self, instance, unit, nets):
        """The block's net on every port of the unit, in the unit's port order."""
        joined = {**{port: SHARED[port] for port in unit.ports if port in SHARED}, **nets}
        missing = [port for port in unit.ports if port not in joined]
        extra = [port for port in joined if port not in unit.ports]
        if missing or extra:
            raise LayoutError(f"{self.name}: {instance} leaves {missing} open and names {extra}, "
                              f"which {unit.name} lacks")
        return [joined[port] for port in unit.ports]

    def check(self):
        for _, unit in self.instances:
            unit.check()

    # ------------------------------------------------------------------------
    # Schematic
    # ------------------------------------------------------------------------

    def draw(self, tcl):
        self.check()
        layout = Layout(self, tcl)
        drawn = layout.draw()
        self.lengths = layout.lengths
        return drawn

    def spice(self):
        written = []
        parts = []
        for _, unit in self.instances:
            if unit.name not in written:
                written.append(unit.name)
                parts.append(unit.spice())
        lines = [f"* {self.name}: baseband VGA, IN Cin FGU1 C1 VGU1 C2 FGU2 C3 VGU2 OUT with its bias",
                 f".subckt {self.name} {' '.join(PORTS)}"]
        for instance, unit in self.instances:
            lines.append(f"{instance.upper()} {' '.join(self.nets[instance])} {unit.name}")
        lines.append(f".ends {self.name}")
        return "".join(parts) + "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Floorplan, internal units (5 nm)
# ----------------------------------------------------------------------------
# Two rows of coupling, FGU, coupling and VGU face each other across a band
# that holds the sequencer, the VB replica and the bias. The lower row is the
# upper one turned by 180 degrees, so the signal runs right along the top,
# turns down at the right edge and runs left along the bottom, and both rows
# bring their bias pins to the channel beside the band.
ROW          = [("coupling", 0), ("fgu", 1), ("coupling", 2), ("vgu", 3)]
ROW_NAMES    = (["xcin", "xfgu1", "xc1", "xvgu1"], ["xc2", "xfgu2", "xc3", "xvgu2"])
BAND         = ["xseq", "xreplica", "xbias"]
CELL_GAP     = 280          # cell to cell, clear of nwell.2a
LEFT         = 480          # block edge to the first cells, for the VSS strap and the pin wires
TRACK_PITCH  = 160          # channel tracks on met3
CHANNEL_EDGE = 320          # a cell's edge to the nearest track, clear of a MiM's bottom plate
EXIT         = 200          # a VGU output's stack to its run out of the row
STRAP        = 400          # met5 supply straps
STRAP_GAP    = 320          # met5 spacing
TURN_GAP     = 200          # the row's right end to the turn's inner column
PAIR_PITCH   = 160          # the two columns of the turn
BUMP_WIDTH   = 160          # a detour that lengthens the shorter side
VCTRL_X      = 240          # column joining the two VCTRL tracks, left of the band
FEED_PITCH   = 400          # supply stacks side by side along a pin

# Supply stacks per pin. One via1 cut carries 0.29 mA at 90 C by the kit's
# technology LEF, and a unit draws up to 0.49 mA and the bias 0.79 mA.
FEEDS = {"unit": 3, "bias": 3, "vb_replica": 2, "sequencer": 1}

# Spacing of unlike nets, internal units, for the block's own wiring
SPACING = {"metal2": 28, "metal3": 60, "metal4": 60, "metal5": 320}

# Layers that a painted type holds, for the cells' own metal
HOLDS = {"metal2": ("metal2", "via1", "via2"), "metal3": ("metal3", "via2", "via3"),
         "metal4": ("metal4", "via3", "via4"), "metal5": ("metal5", "via4")}

# Channel tracks, nearest the row first
CHANNEL_NETS = {
    "upper": ["VDD", "PC", "PCB", "VB", "VCTRL", "VBN1", "VBN2", "VBL", "ON", "ONB"],
    "lower": ["VDD", "PC", "PCB", "VB", "VCTRL", "VBN3", "VBN4", "VBL", "IREF", "EN"],
}


def painted(tcl):
    """Every rectangle that a Tcl paints, by layer."""
    shapes = {}
    box = None
    for line in tcl.lines:
        words = line.split()
        if words[:2] == ["box", "values"]:
            box = Rect(*map(int, words[2:6]))
        elif words and words[0] == "paint":
            shapes.setdefault(words[1], []).append(box)
    return shapes


def gap(first, second):
    """Clearance between two rectangles, negative where they overlap."""
    dx = max(first.x0 - second.x1, second.x0 - first.x1)
    dy = max(first.y0 - second.y1, second.y0 - first.y1)
    if dx < 0 or dy < 0:
        return max(dx, dy) if dx < 0 and dy < 0 else (dy if dx < 0 else dx)
    return math.hypot(dx, dy)


def length(points):
    return sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))


def bump(points, index, offset, depth, side):
    """The polyline with a detour of depth out of segment index, offset along it; side +1
    or -1 picks the direction, up or right for +1."""
    (x0, y0), (x1, y1) = points[index], points[index + 1]
    if x0 == x1:
        step = 1 if y1 > y0 else -1
        start, end = y0 + step * offset, y0 + step * (offset + BUMP_WIDTH)
        if not (min(y0, y1) <= min(start, end) and max(start, end) <= max(y0, y1)):
            raise LayoutError(f"a detour at {offset} does not fit its segment")
        detour = [(x0, start), (x0 + side * depth, start), (x0 + side * depth, end), (x0, end)]
    else:
        step = 1 if x1 > x0 else -1
        start, end = x0 + step * offset, x0 + step * (offset + BUMP_WIDTH)
        if not (min(x0, x1) <= min(start, end) and max(start, end) <= max(x0, x1)):
            raise LayoutError(f"a detour at {offset} does not fit its segment")
        detour = [(start, y0), (start, y0 + side * depth), (end, y0 + side * depth), (end, y0)]
    return points[:index + 1] + detour + points[index + 1:]


class Sheet:
    """Paints into the block's Tcl through a frame, shifted and turned by 180 degrees if asked,
    and keeps every shape with its net for the spacing check."""

    def __init__(self, tcl, shapes, dx=0, dy=0, turned=False):
        self.tcl, self.shapes = tcl, shapes
        self.dx, self.dy, self.turned = dx, dy, turned
        self.net = None

    def point(self, x, y):
        return (self.dx - x, self.dy - y) if self.turned else (self.dx + x, self.dy + y)

    def rect(self, rect):
        (x0, y0), (x1, y1) = self.point(rect.x0, rect.y0), self.point(rect.x1, rect.y1)
        return Rect(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    @contextmanager
    def on(self, net):
        saved, self.net = self.net, net
        try:
            yield self
        finally:
            self.net = saved

    def paint(self, layer, rect):
        if self.net is None:
            raise LayoutError(f"a {layer} shape at {rect} is painted for no net")
        placed = self.rect(rect)
        self.tcl.paint(layer, placed)
        self.shapes.append((layer, placed, self.net))

    def label(self, text, layer, rect):
        self.tcl.label(text, layer, self.rect(rect))


class Placed:
    """A unit's instance in a frame, with its drawn pins and its own metal in that frame."""

    def __init__(self, name, unit, probe, shapes, x, y):
        self.name, self.unit = name, unit
        self.dx, self.dy = x - probe.outer.x0, y - probe.outer.y0
        self.drawn = probe.moved(self.dx, self.dy)
        self.own = {layer: [rect.moved(self.dx, self.dy) for kind in kinds for rect in shapes.get(kind, [])]
                    for layer, kinds in HOLDS.items()}

    @property
    def outer(self):
        return self.drawn.outer

    def pin(self, net):
        return self.drawn.pins[net]

    def fits(self, x, y, bottom, top, extra=()):
        """Whether a stack from bottom to top at (x, y) keeps clear of the unit's own metal and
        of the extra (layer, rect) shapes of other nets."""
        for layer, rect in pads(x, y, bottom, top):
            for other in self.own.get(layer, []) + [shape for kind, shape in extra if kind == layer]:
                if gap(rect, other) < SPACING[layer]:
                    return False
        return True

    def spot(self, net, top, low, high, step=10, extra=()):
        """An x along the pin, from low toward high, where a stack up to top fits."""
        layer, rect = self.pin(net)
        y = centre(rect)[1]
        ends = (rect.x0 + EDGE_CLEAR, rect.x1 - EDGE_CLEAR) if rect.width > rect.height else (centre(rect)[0],) * 2
        direction = 1 if high >= low else -1
        for x in range(low, high + direction, direction * step):
            if ends[0] <= x <= ends[1] and self.fits(x, y, layer, top, extra):
                return x, y
        raise LayoutError(f"{self.name}: no room for a {net} stack between x = {low} and {high}")


def pads(x, y, bottom, top):
    """The pads that a stack paints on each metal above its bottom."""
    metals = ["metal1", "metal2", "metal3", "metal4", "metal5"]
    result = []
    for metal in metals[metals.index(bottom) + 1:metals.index(top) + 1]:
        side = PAD5 if metal == "metal5" else PAD
        if metal == "metal4" and top == "metal5":
            side = VIAS["metal4"][1]
        result.append((metal, Rect.centred(x, y, side, side)))
    return result


# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

class Channel:
    """Met3 tracks between a row and the band, reached by met4 columns from the pins."""

    def __init__(self, nets, low, facing_row_low):
        self.nets = nets
        self.low = low
        self.height = 2 * CHANNEL_EDGE + (len(nets) - 1) * TRACK_PITCH
        self.high = low + self.height
        self.facing_row_low = facing_row_low
        self.taps = {net: [] for net in nets}
        self.ends = {net: [] for net in nets}

    def y(self, net):
        index = self.nets.index(net)
        return self.low + CHANNEL_EDGE + index * TRACK_PITCH if self.facing_row_low \
            else self.high - CHANNEL_EDGE - index * TRACK_PITCH

    def tap(self, net, x, y):
        """A met4 column from a pin's stack at (x, y) to the net's track."""
        self.taps[net].append((x, y))

    def end(self, net, x):
        """The track runs on to x, where a pin or a strap meets it."""
        self.ends[net].append(x)

    def draw(self, sheet):
        for net in self.nets:
            points = self.taps[net]
            xs = [x for x, _ in points] + self.ends[net]
            if len(xs) < 2:
                raise LayoutError(f"channel track {net} joins {len(xs)} point")
            track = self.y(net)
            with sheet.on(net):
                wire(sheet, "metal3", (min(xs), track), (max(xs), track))
                for x, y in points:
                    wire(sheet, "metal4", (x, y), (x, track))
                    sheet.paint("metal3", Rect.centred(x, track, PAD, PAD))
                    stack(sheet, x, track, "metal3", "metal4")


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def left_pair(unit, p_net, n_net, extra=()):
    """Stacks on a unit's two tracks from the left, N first."""
    layer, track = unit.pin(n_net)
    n = unit.spot(n_net, "metal4", track.x0, track.x1, extra=extra)
    p = unit.spot(p_net, "metal4", n[0] + 2 * PAD, unit.pin(p_net)[1].x1, extra=extra)
    return p, n


def right_pair(unit, p_net, n_net, extra=()):
    """Stacks on a unit's two tracks from the right, N first."""
    layer, track = unit.pin(n_net)
    n = unit.spot(n_net, "metal4", track.x1, track.x0, extra=extra)
    p = unit.spot(p_net, "metal4", n[0] - 2 * PAD, unit.pin(p_net)[1].x0, extra=extra)
    return p, n


def matched(name, sides, options):
    """Lengthens the shorter side with a detour; options holds, for each side that may take it,
    the segment, the offset along it and the side of the detour."""
    lengths = {net: length(points) for net, points in sides.items()}
    short, long = sorted(sides, key=lambda net: lengths[net])
    excess = lengths[long] - lengths[short]
    if excess:
        if short not in options:
            raise LayoutError(f"{name}: {short} is {excess} units shorter and has no room for a detour")
        index, offset, side = options[short]
        sides = dict(sides)
        sides[short] = bump(sides[short], index, offset, (excess + 1) // 2, side)
    return sides


def draw_route(sheet, net, points):
    with sheet.on(net):
        for start, end in zip(points, points[1:]):
            wire(sheet, "metal4", start, end)


class Layout:
    """Places the units and wires the block."""

    def __init__(self, block, tcl):
        self.block = block
        self.tcl = tcl
        self.shapes = []
        self.sheet = Sheet(tcl, self.shapes)
        self.units = dict(block.instances)
        self.probes = {}
        for _, unit in block.instances:
            if unit.name not in self.probes:
                probe = Tcl("probe")
                self.probes[unit.name] = (unit.draw(probe), painted(probe))
        self.lengths = {}

    def place(self, name, x, y):
        unit = self.units[name]
        drawn, shapes = self.probes[unit.name]
        return Placed(name, unit, drawn, shapes, x, y)

    def instance(self, sheet, placed):
        x, y = sheet.point(placed.dx, placed.dy)
        self.tcl.instance(placed.unit.name, placed.name, x, y, sheet.turned)

    # ------------------------------------------------------------------------
    # One row in its own frame: the channel side at y = 0, the signal running right
    # ------------------------------------------------------------------------

    def row(self, names):
        placed = []
        x = LEFT
        for name in names:
            unit = self.place(name, x, 0)
            placed.append(unit)
            x = unit.outer.x1 + CELL_GAP
        return placed

    def row_signals(self, placed):
        """The row's three inner pairs of routes in the row's frame, and its two ends."""
        first, fgu, coupling, vgu = placed
        routes = []

        def stub(cell, net):
            _, rect = cell.pin(net)
            return rect.x0 + PAD, centre(rect)[1]

        def bus(cell, net):
            _, rect = cell.pin(net)
            return rect.x1, centre(rect)[1]

        # coupling OUT to a unit's IN, N turning up first
        for source, unit in ((first, fgu), (coupling, vgu)):
            p, n = left_pair(unit, "INP", "INN")
            sides = {"P": [bus(source, "OUTP"), (p[0], bus(source, "OUTP")[1]), p],
                     "N": [bus(source, "OUTN"), (n[0], bus(source, "OUTN")[1]), n]}
            routes.append((f"{source.name}-{unit.name}", (p, n), sides, {"N": (0, PAD, 1)}))

        # FGU OUT to the second coupling's IN stubs, P turning down first
        p, n = right_pair(fgu, "OUTP", "OUTN")
        stub_p, stub_n = stub(coupling, "INP"), stub(coupling, "INN")
        sides = {"P": [p, (p[0], stub_p[1]), stub_p], "N": [n, (n[0], stub_n[1]), stub_n]}
        routes.append((f"{fgu.name}-{coupling.name}", (p, n), sides, {"N": (1, 2 * PAD - 40, 1)}))
        self.stubs.append((coupling, (stub_p, stub_n)))

        # the VGU's OUT, out past the row's end
        out_p, out_n = right_pair(vgu, "OUTP", "OUTN")
        exits = (out_p[1] - EXIT, out_n[1] + EXIT)
        return routes, (stub(first, "INP"), stub(first, "INN")), (out_p, out_n), exits

    # ------------------------------------------------------------------------
    # The block
    # ------------------------------------------------------------------------

    def net(self, placed, port):
        return dict(zip(placed.unit.ports, self.block.nets[placed.name]))[port]

    def pair(self, sheet, name, nets, sides, options):
        sides = matched(name, sides, options)
        for side, points in sides.items():
            draw_route(sheet, nets[side], points)
        self.lengths[name] = (length(sides["P"]), length(sides["N"]))

    def draw(self):
        # The band may reach past the rows; the turn and the VDD strap stand right of both.
        rows = [self.row(names) for names in ROW_NAMES]
        band = self.row(BAND)
        row_right = max(rows[0][-1].outer.x1, band[-1].outer.x1)
        row_height = max(unit.outer.height for unit in rows[0])
        band_height = max(unit.outer.height for unit in band)

        # heights, bottom up: turned row, lower channel, band, upper channel, row
        lower = Channel(CHANNEL_NETS["lower"], row_height, True)
        band_y = lower.high
        upper = Channel(CHANNEL_NETS["upper"], band_y + band_height, False)
        row_y = upper.high
        top = row_y + row_height
        sheets = [Sheet(self.tcl, self.shapes, 0, row_y),
                  Sheet(self.tcl, self.shapes, LEFT + row_right, row_height, turned=True)]
        band_sheet = Sheet(self.tcl, self.shapes, 0, band_y)
        turn_p = row_right + TURN_GAP
        turn_n = turn_p + PAIR_PITCH
        vdd_x = turn_n + 2 * STRAP
        self.outer = Rect(0, 0, vdd_x + STRAP // 2, top)
        self.row_right = row_right
        self.row_supplies = []
        self.planned = []
        self.stubs = []

        for sheet, placed in zip(sheets, rows):
            for unit in placed:
                self.instance(sheet, unit)
        for unit in band:
            self.instance(band_sheet, unit)

        ends = [self.row_path(sheet, placed) for sheet, placed in zip(sheets, rows)]
        self.block_path(ends, turn_p, turn_n, band_y + band_height // 2)
        for sheet, placed, channel in zip(sheets, rows, (upper, lower)):
            self.row_bias(sheet, placed, channel)
        self.band_bias(band_sheet, band, upper, lower)

        # VCTRL joins its two tracks beside the band; EN and VCTRL reach the left edge
        upper.tap("VCTRL", VCTRL_X, lower.y("VCTRL"))
        lower.tap("VCTRL", VCTRL_X, lower.y("VCTRL"))
        for channel in (upper, lower):
            channel.end("VDD", vdd_x)
            with self.sheet.on("VDD"):
                stack(self.sheet, vdd_x, channel.y("VDD"), "metal3", "metal5")
            for net in ("VCTRL", "EN"):
                if net in channel.nets:
                    channel.end(net, WIRE // 2)
            channel.draw(self.sheet)
        self.supplies(vdd_x)
        self.pins(upper, lower)
        self.names()
        self.spacing()
        return Drawn(self.outer, self.pin_shapes)

    # ------------------------------------------------------------------------
    # Signal path
    # ------------------------------------------------------------------------

    def row_path(self, sheet, placed):
        routes, inputs, outputs, exits = self.row_signals(placed)
        first, fgu, coupling, vgu = placed
        nets = {f"{first.name}-{fgu.name}": (fgu, "INP", "INN"),
                f"{fgu.name}-{coupling.name}": (fgu, "OUTP", "OUTN"),
                f"{coupling.name}-{vgu.name}": (vgu, "INP", "INN")}
        for name, (p, n), sides, options in routes:
            unit, p_port, n_port = nets[name]
            names = {"P": self.net(unit, p_port), "N": self.net(unit, n_port)}
            self.pair(sheet, name, names, sides, options)
            for side, (x, y) in (("P", p), ("N", n)):
                with sheet.on(names[side]):
                    stack(sheet, x, y, "metal2", "metal4")
        for cell, points in [(first, inputs)] + self.stubs:
            for port, (x, y) in zip(("INP", "INN"), points):
                with sheet.on(self.net(cell, port)):
                    stack(sheet, x, y, "metal3", "metal4")
        self.stubs = []
        for port, (x, y) in zip(("OUTP", "OUTN"), outputs):
            with sheet.on(self.net(vgu, port)):
                stack(sheet, x, y, "metal2", "metal4")
        return {
            "inputs": [sheet.point(*point) for point in inputs],
            "in_nets": [self.net(first, port) for port in ("INP", "INN")],
            "outputs": [sheet.point(*point) for point in outputs],
            "out_nets": [self.net(vgu, port) for port in ("OUTP", "OUTN")],
            "exits": [sheet.point(0, y)[1] for y in exits],
        }

    def block_path(self, ends, turn_p, turn_n, middle):
        first, second = ends
        sheet = self.sheet

        # block inputs straight into the first coupling
        for net, (x, y) in zip(first["in_nets"], first["inputs"]):
            draw_route(sheet, net, [(WIRE // 2, y), (x, y)])
        self.lengths["INP-xcin"] = tuple(x - WIRE // 2 for x, _ in first["inputs"])

        # the turn at the right edge, N outside, P taking the detour beside the band
        (p_x, p_y), (n_x, n_y) = first["outputs"]
        (ip_x, ip_y), (in_x, in_y) = second["inputs"]
        exit_p, exit_n = first["exits"]
        sides = {"P": [(p_x, p_y), (p_x, exit_p), (turn_p, exit_p), (turn_p, ip_y), (ip_x, ip_y)],
                 "N": [(n_x, n_y), (n_x, exit_n), (turn_n, exit_n), (turn_n, in_y), (in_x, in_y)]}
        self.pair(sheet, "xvgu1-xc2", dict(zip("PN", first["out_nets"])), sides,
                  {"P": (2, exit_p - middle, -1)})

        # block outputs straight out of the left edge, N taking the detour
        (p_x, p_y), (n_x, n_y) = second["outputs"]
        exit_p, exit_n = second["exits"]
        sides = {"P": [(p_x, p_y), (p_x, exit_p), (WIRE // 2, exit_p)],
                 "N": [(n_x, n_y), (n_x, exit_n), (WIRE // 2, exit_n)]}
        self.pair(sheet, "xvgu2-OUTP", dict(zip("PN", second["out_nets"])), sides,
                  {"N": (1, 2 * PAD - 40, -1)})
        self.signal_pins = {net: (0, y) for net, (_, y) in zip(first["in_nets"], first["inputs"])}
        self.signal_pins.update({net: (0, y) for net, y in zip(second["out_nets"], (exit_p, exit_n))})

    # ------------------------------------------------------------------------
    # Bias nets and supplies
    # ------------------------------------------------------------------------

    def tap(self, sheet, unit, port, channels, x, top="metal4", width=None):
        """A stack on a unit's pin at the first x from x um past the unit's left edge where it
        and its columns to the net's track in each channel keep clear, the columns drawn later."""
        net = self.net(unit, port)
        layer, rect = unit.pin(port)
        if layer == "metal3" or rect.height > rect.width:
            candidates = [centre(rect)]
        else:
            low = max(unit.outer.x0 + round(x * 1000 / GRID_NM), rect.x0 + EDGE_CLEAR)
            high = min(unit.outer.x0 + round((x + (width or 8.0)) * 1000 / GRID_NM), rect.x1 - EDGE_CLEAR)
            y = centre(rect)[1]
            candidates = [(spot, y) for spot in range(low, high + 1, 10)]
        for point in candidates:
            placed = sheet.point(*point)
            columns = [("metal4", Rect(placed[0] - WIRE // 2, min(placed[1], channel.y(net)) - WIRE // 2,
                                       placed[0] + WIRE // 2, max(placed[1], channel.y(net)) + WIRE // 2))
                       for channel in channels]
            columns += [("metal3", Rect.centred(placed[0], channel.y(net), PAD, PAD)) for channel in channels]
            stacked = [(kind, sheet.rect(pad)) for kind, pad in pads(*point, layer, top)]
            if (layer == "metal3" or unit.fits(*point, layer, top)) and self.clear(columns + stacked, net):
                break
        else:
            raise LayoutError(f"{unit.name}: no room for a {net} stack on {port} from x = {x} um")
        with sheet.on(net):
            if layer == "metal3":
                sheet.paint("metal3", Rect.centred(*point, PAD, PAD))
            stack(sheet, *point, layer, top)
        self.planned += [(kind, shape, net) for kind, shape in columns]
        for channel in channels:
            channel.tap(net, *placed)
        return net, placed, point

    def feed(self, sheet, unit, port, x, count):
        """Supply stacks up to met5 along a pin, each at least FEED_PITCH past the last, so that
        no single cut carries a unit's current."""
        points = []
        for _ in range(count):
            net, placed, point = self.tap(sheet, unit, port, [], x, top="metal5",
                                          width=None if not points else 40.0)
            points.append(placed)
            x = (point[0] - unit.outer.x0 + FEED_PITCH) * GRID_NM / 1000
        return net, points

    def clear(self, shapes, net):
        for kind, rect in shapes:
            space = SPACING[kind]
            for other_kind, other, other_net in self.shapes + self.planned:
                if other_kind == kind and other_net != net and gap(rect, other) < space:
                    return False
        return True

    def row_bias(self, sheet, placed, channel):
        first, fgu, coupling, vgu = placed
        supplies = []
        for cell in (first, coupling):
            for port in ("BIAS", "PC", "PCB"):
                self.tap(sheet, cell, port, [channel], 0)
            _, rect = cell.pin("VDD")
            self.tap(sheet, cell, "VDD", [channel], (rect.x0 - cell.outer.x0) * GRID_NM / 1000 + 0.5)
            _, rect = cell.pin("VSS")
            supplies.append(("spur",) + self.feed(sheet, cell, "VSS", (rect.x0 - cell.outer.x0) * GRID_NM
                                                  / 1000 + 0.3, 1))
        self.tap(sheet, fgu, "VBN", [channel], 7.0)
        self.tap(sheet, vgu, "VBL", [channel], 4.6, width=1.0)
        self.tap(sheet, vgu, "VBN", [channel], 6.3)
        for unit, vss, vdd in ((fgu, 9.0, 12.3), (vgu, 1.0, 6.0)):
            supplies.append(("strap",) + self.feed(sheet, unit, "VSS", vss, FEEDS["unit"]))
            supplies.append(("strap",) + self.feed(sheet, unit, "VDD", vdd, FEEDS["unit"]))
        self.row_supplies.append((sheet, supplies))

    def band_bias(self, sheet, band, upper, lower):
        sequencer, replica, bias = band
        both, up, down = [upper, lower], [upper], [lower]
        for unit, port, channels, x in (
                (sequencer, "PC", both, 15.3), (sequencer, "PCB", both, 16.5),
                (sequencer, "ON", up, 17.7), (sequencer, "ONB", up, 18.9), (sequencer, "EN", down, 17.7),
                (replica, "VB", both, 20.0), (replica, "ONB", up, 12.0), (replica, "IREF", down, 6.0),
                (replica, "PCB", both, 30.0), (replica, "PC", both, 14.0), (replica, "ON", up, 16.0),
                (bias, "VBN1", up, 3.0), (bias, "VBN2", up, 5.0), (bias, "VBN3", down, 7.0),
                (bias, "VBN4", down, 9.0), (bias, "IREF", down, 11.0), (bias, "VBL", both, 25.0),
                (bias, "ON", up, 31.0), (bias, "ONB", up, 13.0)):
            self.tap(sheet, unit, port, channels, x)
        self.band_supplies = [self.feed(sheet, unit, port, x, FEEDS[unit.unit.name])
                              for unit, port, x in ((sequencer, "VSS", 5.0), (sequencer, "VDD", 40.0),
                                                    (replica, "VSS", 3.0), (replica, "VDD", 27.0),
                                                    (bias, "VSS", 32.0), (bias, "VDD", 30.0))]

    def supplies(self, vdd_x):
        sheet = self.sheet
        strap_y = {"VSS": [], "VDD": []}
        for row_sheet, supplies in self.row_supplies:
            heights = {}
            for kind, net, points in supplies:
                if kind == "strap":
                    heights.setdefault(net, []).extend(y for _, y in points)
            vss = heights["VSS"][0]
            if any(y != vss for y in heights["VSS"]):
                raise LayoutError(f"the units' VSS pins lie at {sorted(set(heights['VSS']))}, not on one strap")
            vdd = (min(heights["VDD"]) - PAD5 // 2, max(heights["VDD"]) + PAD5 // 2)
            with sheet.on("VSS"):
                sheet.paint("metal5", Rect(0, vss - STRAP // 2, self.row_right, vss + STRAP // 2))
                for kind, net, points in supplies:
                    if kind == "spur":
                        for x, y in points:
                            wire(sheet, "metal5", (x, y), (x, vss), PAD5)
            with sheet.on("VDD"):
                sheet.paint("metal5", Rect(LEFT, vdd[0], vdd_x + STRAP // 2, vdd[1]))
            strap_y["VSS"].append(vss)
            strap_y["VDD"].append(vdd)

        # the left edge joins the VSS straps, the right edge the VDD straps
        low, high = sorted(strap_y["VSS"])
        with sheet.on("VSS"):
            sheet.paint("metal5", Rect(0, low - STRAP // 2, STRAP, high + STRAP // 2))
        spans = strap_y["VDD"]
        with sheet.on("VDD"):
            sheet.paint("metal5", Rect(vdd_x - STRAP // 2, min(y for y, _ in spans),
                                       vdd_x + STRAP // 2, max(y for _, y in spans)))

        # band fingers, VSS from the left and VDD from the right
        for net, points in self.band_supplies:
            far = max(points) if net == "VSS" else min(points)
            with sheet.on(net):
                wire(sheet, "metal5", (STRAP // 2, far[1]) if net == "VSS" else (vdd_x, far[1]), far, PAD5)
        self.supply_pins = {"VSS": Rect(0, low, STRAP, high),
                            "VDD": Rect(vdd_x - STRAP // 2, spans[1][1], vdd_x + STRAP // 2, spans[0][0])}

    def pins(self, upper, lower):
        half = WIRE // 2
        pins = {net: ("metal4", Rect(0, y - half, WIRE, y + half)) for net, (_, y) in self.signal_pins.items()}
        for net, channel in (("VCTRL", upper), ("EN", lower)):
            y = channel.y(net)
            pins[net] = ("metal3", Rect(0, y - half, WIRE, y + half))
        for net, rect in self.supply_pins.items():
            pins[net] = ("metal5", rect)
        self.pin_shapes = {net: pins[net] for net in PORTS}

    def names(self):
        """A label on each inner net of the block, so that an extraction of a faulted layout, which
        keeps only the top cell's names, can still be probed as the schematic is."""
        inner = sorted({net for nets in self.block.nets.values() for net in nets} - set(PORTS))
        for net in inner:
            wires = [(layer, rect) for layer, rect, owner in self.shapes
                     if owner == net and layer in ("metal3", "metal4")]
            if not wires:
                raise LayoutError(f"{self.block.name}: the inner net {net} has no wire of the block's own")
            self.tcl.name(net, *wires[0])

    def spacing(self):
        """Unlike nets of the block's own wiring keep their layer's spacing."""
        faults = []
        for layer, space in SPACING.items():
            shapes = sorted(((rect.x0, rect, net) for kind, rect, net in self.shapes if kind == layer),
                            key=lambda item: item[0])
            for index, (_, rect, net) in enumerate(shapes):
                for _, other, other_net in shapes[index + 1:]:
                    if other.x0 >= rect.x1 + space:
                        break
                    if other_net != net and gap(rect, other) < space:
                        faults.append(f"{layer} {net} {rect} and {other_net} {other}")
        if faults:
            raise LayoutError(f"{self.block.name}: {len(faults)} spacing faults, first "
                              + "; ".join(faults[:4]))

# ============================================================================
# rows.py  Single devices in a row with met2 tracks and a ring
# ============================================================================

from kabcellkit.magic import GRID_NM, Drawn, Rect, units
from kabcellkit.primitives import GuardRing, Mos
from kabcellkit.primitives.diffpair import GAP, MARGIN, PITCH, TRACK, VIA, strap

RING_KIND = {"nfet_01v8": "p", "pfet_01v8": "n"}
SHORT_REACH = 60        # a short track past its terminal, for the via above


def gate_key(net):
    """Pin name of a split net's track above the row, the one its gates reach."""
    return f"{net}.G"


class DeviceRow:
    """Devices of one kind side by side, gates up, each terminal strapped to its net's track.

    devices is a list of (Mos, {"D": net, "G": net, "S": net}); the bodies are the ring's net.
    gap is the space between neighbouring devices in internal units. Where
    positions gives each device's left edge instead, the row keeps at least
    the inner width given. A net in short has a track under its own terminals
    only, which keeps a sensitive node's wiring small. With split set, a net
    on both gates and drains or sources (a diode, say) gets a track on each
    side, the upper one under the pin name gate_key(net); the cell joins the two.
    """

    def __init__(self, name, devices, ring_net, ring_width=0.34, gap=GAP, positions=None,
                 width=0, short=(), split=False):
        kinds = {mos.device for mos, _ in devices}
        if len(kinds) != 1:
            raise ValueError(f"{name}: a row holds one device kind, not {sorted(kinds)}")
        self.name = name
        self.devices = devices
        self.device = kinds.pop()
        self.ring_net = ring_net
        self.ring_width = ring_width
        self.gap = max(gap, GAP)
        self.positions = positions
        self.width = width
        self.short = set(short)
        self.split = split

    def nets(self, terminals):
        found = []
        for _, nets in self.devices:
            for terminal in terminals:
                if nets[terminal] not in found:
                    found.append(nets[terminal])
        return found

    def spice_lines(self):
        return [f"X{mos.name} {nets['D']} {nets['G']} {nets['S']} {self.ring_net} "
                f"sky130_fd_pr__{mos.device} w={mos.w:g} l={mos.l:g} nf=1"
                for mos, nets in self.devices]

    def draw(self, tcl):
        for mos, _ in self.devices:
            mos.check()
        sizes = [mos.size() for mos, _ in self.devices]
        height = max(size[1] for size in sizes)

        # tracks below the row for drains and sources, above it for gates
        track = {}
        y = MARGIN + TRACK // 2
        for net in self.nets("SD"):
            track[net] = y
            y += PITCH
        row_bottom = y - PITCH + TRACK // 2 + MARGIN
        y = row_bottom + height + MARGIN + TRACK // 2
        for net in self.nets("G"):
            key = net
            if net in track:
                if not self.split:
                    raise ValueError(f"{self.name}: net {net} is on a gate and on a drain or source")
                key = gate_key(net)
            track[key] = y
            y += PITCH
        inner_top = y - PITCH + TRACK // 2 + MARGIN

        left = x = right = MARGIN
        spans = {}
        for index, ((mos, nets), (width, size_height)) in enumerate(zip(self.devices, sizes)):
            if self.positions is not None:
                x = self.positions[index]
                if x < MARGIN:
                    raise ValueError(f"{self.name}: device {mos.name} at {x} lies in the ring's margin")
            terminals = mos.draw(tcl, x, row_bottom + (height - size_height) // 2, "top")
            for terminal in "DGS":
                net = nets[terminal]
                if terminal == "G" and gate_key(net) in track:
                    net = gate_key(net)
                strap(tcl, terminals[terminal], track[net])
                middle = (terminals[terminal].x0 + terminals[terminal].x1) // 2
                low, high = spans.get(net, (middle, middle))
                spans[net] = (min(low, middle), max(high, middle))
            right = max(right, x + width)
            x += width + self.gap
        right = max(right, self.width - MARGIN)
        inner_right = right + MARGIN

        ring = GuardRing(f"{self.name}_ring", kind=RING_KIND[self.device], net=self.ring_net,
                         width=self.ring_width,
                         box=(0, 0, inner_right * GRID_NM / 1000, inner_top * GRID_NM / 1000))
        drawn = ring.draw(tcl)
        band = units(self.ring_width)
        for net, centre in track.items():
            if net in self.short:
                low, high = spans[net]
                extent = (low - SHORT_REACH, high + SHORT_REACH)
            else:
                extent = (left, right)
            rect = Rect(extent[0], centre - TRACK // 2, extent[1], centre + TRACK // 2)
            tcl.paint("metal2", rect)
            drawn.pins[net] = ("metal2", rect)
            if net in (self.ring_net, gate_key(self.ring_net)):
                # a track of the ring's own net runs out to a via on each side band
                ends = (-band // 2, inner_right + band // 2)
                tcl.paint("metal2", Rect(ends[0] - TRACK // 2, rect.y0, ends[1] + TRACK // 2, rect.y1))
                for x in ends:
                    tcl.paint("via1", Rect.centred(x, centre, VIA, VIA))
        return drawn

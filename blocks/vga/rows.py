# ============================================================================
# rows.py  Single devices in a row with met2 tracks and a ring
# ============================================================================

from kabcellkit.magic import GRID_NM, Drawn, Rect, units
from kabcellkit.primitives import GuardRing, Mos
from kabcellkit.primitives.diffpair import GAP, MARGIN, PITCH, TRACK, VIA, strap

RING_KIND = {"nfet_01v8": "p", "pfet_01v8": "n"}
SHORT_REACH = 60        # a short track past its terminal, for the via above
TRACK_SPACE = 60        # end to end of two tracks on one level


def gate_key(net):
    """Pin name of a split net's track above the row, the one its gates reach."""
    return f"{net}.G"


def device_line(mos, nets, body):
    return (f"X{mos.name} {nets['D']} {nets['G']} {nets['S']} {body} "
            f"sky130_fd_pr__{mos.device} w={mos.w:g} l={mos.l:g} nf=1")


class DeviceRow:
    """Devices of one kind side by side, gates up, each terminal strapped to its net's track.

    devices is a list of (Mos, {"D": net, "G": net, "S": net}); the bodies are the ring's net.
    gap is the space between neighbouring devices in internal units. Where
    positions gives each device's left edge instead, the row keeps at least
    the inner width given. A net in short has a track under its own terminals
    only, which keeps a sensitive node's wiring small. With split set, a net
    on both gates and drains or sources (a diode, say) gets a track on each
    side, the upper one under the pin name gate_key(net); the cell joins the two.
    With packed set, every track but those named in full starts as a short
    one, tracks that leave TRACK_SPACE between them share a level, and each
    then reaches half way to its neighbours on the level. With tied set,
    drains and sources on the ring's net run on met1 straight down to the
    ring's bottom band, so the net has no track and its pin is that band.
    """

    def __init__(self, name, devices, ring_net, ring_width=0.34, gap=GAP, positions=None,
                 width=0, short=(), split=False, packed=False, full=(), tied=False):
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
        self.packed = packed
        self.full = set(full)
        self.tied = tied

    def nets(self, terminals):
        found = []
        for _, nets in self.devices:
            for terminal in terminals:
                if nets[terminal] not in found:
                    found.append(nets[terminal])
        return found

    def spice_lines(self):
        return [device_line(mos, nets, self.ring_net) for mos, nets in self.devices]

    def key(self, nets, terminal):
        """Track of a device's terminal; None for a tied drain or source."""
        net = nets[terminal]
        if terminal != "G":
            return None if self.tied and net == self.ring_net else net
        if net in self.nets("SD"):
            if not self.split:
                raise ValueError(f"{self.name}: net {net} is on a gate and on a drain or source")
            return gate_key(net)
        return net

    def lefts(self, sizes):
        """Left edge of each device inside the ring."""
        found = []
        x = MARGIN
        for index, ((mos, _), (width, _)) in enumerate(zip(self.devices, sizes)):
            if self.positions is not None:
                x = self.positions[index]
                if x < MARGIN:
                    raise ValueError(f"{self.name}: device {mos.name} at {x} lies in the ring's margin")
            found.append(x)
            x += width + self.gap
        return found

    def levels(self, keys, extents, right):
        """Level of each track, level 0 nearest the ring; widens the extents of packed tracks."""
        if not self.packed:
            return {key: level for level, key in enumerate(keys)}
        rows, found = [], {}
        for key in sorted(keys, key=lambda key: (extents[key][0], keys.index(key))):
            low, high = extents[key]
            level = next((number for number, row in enumerate(rows)
                          if extents[row[-1]][1] + TRACK_SPACE <= low), len(rows))
            if level == len(rows):
                rows.append([])
            rows[level].append(key)
            found[key] = level

        # each track reaches half way to its neighbours on the level, or to the row's ends
        for row in rows:
            ends = [list(extents[key]) for key in row]
            ends[0][0] = min(ends[0][0], MARGIN)
            ends[-1][1] = max(ends[-1][1], right)
            for first, second in zip(ends, ends[1:]):
                first[1] = (first[1] + second[0] - TRACK_SPACE) // 2
                second[0] = first[1] + TRACK_SPACE
            for key, (low, high) in zip(row, ends):
                extents[key] = (low, high)
        return found

    def draw(self, tcl):
        for mos, _ in self.devices:
            mos.check()
        sizes = [mos.size() for mos, _ in self.devices]
        height = max(size[1] for size in sizes)
        lefts = self.lefts(sizes)
        left = MARGIN
        right = max([MARGIN] + [x + width for x, (width, _) in zip(lefts, sizes)] + [self.width - MARGIN])
        inner_right = right + MARGIN

        # where each track's terminals lie, and how far the track runs
        keys = {"SD": [], "G": []}
        spots = {}
        for (mos, nets), x in zip(self.devices, lefts):
            terminals = mos.terminals(x, 0, "top")
            for terminal in "DGS":
                key = self.key(nets, terminal)
                if key is None:
                    continue
                side = "G" if terminal == "G" else "SD"
                if key not in keys[side]:
                    keys[side].append(key)
                middle = (terminals[terminal].x0 + terminals[terminal].x1) // 2
                spots.setdefault(key, []).append(middle)
        keys["SD"] = [net for net in self.nets("SD") if net in keys["SD"]]
        unknown = sorted(self.full - set(spots))
        if unknown:
            raise ValueError(f"{self.name}: {', '.join(unknown)} in full name no track of the row")
        extents = {key: (min(found) - SHORT_REACH, max(found) + SHORT_REACH)
                   if key in self.short or (self.packed and key not in self.full) else (left, right)
                   for key, found in spots.items()}

        # tracks below the row for drains and sources, above it for gates
        track = {}
        below = self.levels(keys["SD"], extents, right)
        for key, level in below.items():
            track[key] = MARGIN + TRACK // 2 + level * PITCH
        row_bottom = 2 * MARGIN + TRACK + max(below.values(), default=0) * PITCH
        above = self.levels(keys["G"], extents, right)
        for key, level in above.items():
            track[key] = row_bottom + height + MARGIN + TRACK // 2 + level * PITCH
        inner_top = row_bottom + height + 2 * MARGIN + TRACK + max(above.values(), default=0) * PITCH

        band = units(self.ring_width)
        for (mos, nets), x, (_, size_height) in zip(self.devices, lefts, sizes):
            terminals = mos.draw(tcl, x, row_bottom + (height - size_height) // 2, "top")
            for terminal in "DGS":
                key = self.key(nets, terminal)
                if key is None:
                    rect = terminals[terminal]
                    tcl.paint("metal1", Rect(rect.x0, -band, rect.x1, rect.y1))
                else:
                    strap(tcl, terminals[terminal], track[key])

        ring = GuardRing(f"{self.name}_ring", kind=RING_KIND[self.device], net=self.ring_net,
                         width=self.ring_width,
                         box=(0, 0, inner_right * GRID_NM / 1000, inner_top * GRID_NM / 1000))
        drawn = ring.draw(tcl)
        for net, centre in track.items():
            rect = Rect(extents[net][0], centre - TRACK // 2, extents[net][1], centre + TRACK // 2)
            tcl.paint("metal2", rect)
            drawn.pins[net] = ("metal2", rect)
            if net in (self.ring_net, gate_key(self.ring_net)):
                # a track of the ring's own net runs out to a via on each side band
                ends = (-band // 2, inner_right + band // 2)
                tcl.paint("metal2", Rect(ends[0] - TRACK // 2, rect.y0, ends[1] + TRACK // 2, rect.y1))
                for x in ends:
                    tcl.paint("via1", Rect.centred(x, centre, VIA, VIA))
        return drawn

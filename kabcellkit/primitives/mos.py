# ============================================================================
# mos.py  One nfet_01v8 or pfet_01v8 from the kit's generator
# ============================================================================

from ..magic import Rect, units
from .base import ParameterError, Primitive

# Generator cell of one finger with its gate contact on one side, measured
# from its lower left corner in internal units (5 nm). Source and drain
# diffusion are 0.29 um each. The pfet's cell carries its nwell, so its
# diffusion sits further in.
OUTLINE = {
    #             well  far side  contact side  pad gap
    "nfet_01v8": (0,    26,       88,           32),
    "pfet_01v8": (36,   62,       100,          41),
}
SIDE = 58
STRIP = (6, 52)
GATE_PAD = (58, 64)


class Mos(Primitive):
    required = ("device", "w", "l")
    template = "mos.spice.j2"
    ports = ["D", "G", "S", "B"]

    def __init__(self, name, kit="sky130A", nf=1, **parameters):
        super().__init__(name, kit, nf=nf, **parameters)

    def check_parameters(self):
        self.check_size(self.device)
        self.check_number("nf", 1, integer=True)

    # ------------------------------------------------------------------------
    # Geometry
    # ------------------------------------------------------------------------

    def size(self):
        """Width and height of the generator's cell in internal units."""
        well, far, contact, _ = OUTLINE[self.device]
        return 2 * (well + SIDE) + units(self.l), units(self.w) + far + contact

    def terminals(self, x, y, gate="top"):
        well, far, contact, gap = OUTLINE[self.device]
        width, height = self.size()
        channel = units(self.w)
        bottom = y + (far if gate == "top" else contact)

        # the pad grows away from the channel, keeping the generator's gap
        pad_x = x + width // 2 - GATE_PAD[0] // 2
        pad_y = bottom + channel + gap if gate == "top" else bottom - gap - GATE_PAD[1]
        pad = Rect(pad_x, pad_y, pad_x + GATE_PAD[0], pad_y + GATE_PAD[1])
        left, right = x + well, x + width - well
        return {
            "box": Rect(x, y, x + width, y + height),
            "S": Rect(left + STRIP[0], bottom, left + STRIP[1], bottom + channel),
            "D": Rect(right - STRIP[1], bottom, right - STRIP[0], bottom + channel),
            "G": pad,
            "channel": Rect(left, bottom, right, bottom + channel),
        }

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self, tcl, x=0, y=0, gate="top", dummy=False):
        """Places the device and brings its terminals to met1, or for a dummy
        leaves them on li so that the caller can tie them to the ring."""
        self.check()
        if self.nf != 1:
            raise ParameterError(f"{self.name}: drawing is built for one finger only, not nf = {self.nf}")
        if gate not in ("top", "bottom"):
            raise ParameterError(f"{self.name}: gate side {gate!r} is neither top nor bottom")
        metal = 0 if dummy else 100
        tcl.device(f"sky130_fd_pr__{self.device}", self.name, x, y, {
            "w": self.w, "l": self.l, "nf": 1, "m": 1, "guard": 0,
            "topc": int(gate == "top"), "botc": int(gate == "bottom"),
            "full_metal": int(not dummy), "viasrc": metal, "viadrn": metal, "viagate": metal,
        })
        terminals = self.terminals(x, y, gate)
        if not dummy:
            # The generator's gate pad alone is under the met1 minimum area.
            tcl.paint("metal1", terminals["G"])
        return terminals

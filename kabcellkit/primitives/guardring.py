# ============================================================================
# guardring.py  Closed tap ring of diffusion, licon, li and met1
# ============================================================================

from ..magic import Drawn, Rect, units
from .base import ParameterError, Primitive

CONTACT = 34
CORNER_GAP = 60
NWELL_ENCLOSURE = 36

LAYERS = {
    "p": ("psubdiff", "psubdiffcont"),
    "n": ("nsubdiff", "nsubdiffcont"),
}


class GuardRing(Primitive):
    """A ring around the inner box (x0, y0, x1, y1 in um) with a band of the given width."""

    required = ("kind", "box", "width", "net")
    template = "guardring.spice.j2"

    @property
    def ports(self):
        return [self.net]

    def check_parameters(self):
        if self.kind not in LAYERS:
            raise ParameterError(f"{self.name}: kind {self.kind!r} is neither 'p' nor 'n'")
        self.check_number("width", 0.34)
        self.check_grid("width")
        box = self.box
        if len(box) != 4 or any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in box):
            raise ParameterError(f"{self.name}: box {box!r} is not four numbers")
        for value in box:
            self.check_grid("box", value)
        if box[2] - box[0] < 0.5 or box[3] - box[1] < 0.5:
            raise ParameterError(f"{self.name}: box {box!r} is narrower than 0.5 um inside")
        if not str(self.net).isidentifier():
            raise ParameterError(f"{self.name}: net {self.net!r} is not a plain name")

    def bands(self, inner, width):
        outer = Rect(inner.x0 - width, inner.y0 - width, inner.x1 + width, inner.y1 + width)
        return outer, [
            Rect(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect(outer.x0, inner.y0, inner.x0, inner.y1),
            Rect(inner.x1, inner.y0, outer.x1, inner.y1),
        ]

    def draw(self, tcl):
        self.check()
        inner = Rect(*(units(v) for v in self.box))
        width = units(self.width)
        diffusion, contact = LAYERS[self.kind]
        outer, bands = self.bands(inner, width)
        if self.kind == "n":
            tcl.paint("nwell", Rect(outer.x0 - NWELL_ENCLOSURE, outer.y0 - NWELL_ENCLOSURE,
                                    outer.x1 + NWELL_ENCLOSURE, outer.y1 + NWELL_ENCLOSURE))
        for band in bands:
            tcl.paint(diffusion, band)
            tcl.paint("locali", band)
            tcl.paint("metal1", band)

        # contact rows stop short of the corners, as the kit's own rings do
        middle = width // 2
        rows = [
            Rect(inner.x0 + CORNER_GAP, inner.y0 - middle - CONTACT // 2, inner.x1 - CORNER_GAP, inner.y0 - middle + CONTACT // 2),
            Rect(inner.x0 + CORNER_GAP, inner.y1 + middle - CONTACT // 2, inner.x1 - CORNER_GAP, inner.y1 + middle + CONTACT // 2),
            Rect(inner.x0 - middle - CONTACT // 2, inner.y0 + CORNER_GAP, inner.x0 - middle + CONTACT // 2, inner.y1 - CORNER_GAP),
            Rect(inner.x1 + middle - CONTACT // 2, inner.y0 + CORNER_GAP, inner.x1 + middle + CONTACT // 2, inner.y1 - CORNER_GAP),
        ]
        for row in rows:
            tcl.paint(contact, row)
            tcl.paint("viali", row)
        return Drawn(outer, {self.net: ("metal1", bands[0])})

# ============================================================================
# layout_reading.py  Magic cell reading shared by the layout tests
# ============================================================================

import os
import shutil

import pytest

from kabcellkit import magic


def require_magic():
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, so the layout cannot be checked")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the sky130A Magic setup cannot be found")
    if not magic.rcfile().is_file():
        pytest.fail(f"Magic setup file {magic.rcfile()} is missing")


def read_mag(path):
    """Rectangles by layer, and each use's cell, transform and box."""
    text = path.read_text()
    assert "magscale 1 2" in text.splitlines(), f"{path} is not in 5 nm units"
    layers, uses, layer, use = {}, {}, None, None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("<< "):
            layer, use = words[1], None
        elif words[0] == "rect" and use is None:
            layers.setdefault(layer, []).append(tuple(int(word) for word in words[1:5]))
        elif words[0] == "use":
            use = uses[words[2]] = {"cell": words[1]}
        elif words[0] in ("transform", "box") and use is not None:
            use[words[0]] = [int(word) for word in words[1:]]
    return layers, uses


def placed(transform, rect):
    a, b, c, d, e, f = transform
    corners = [(x, y) for x in (rect[0], rect[2]) for y in (rect[1], rect[3])]
    xs = [a * x + b * y + c for x, y in corners]
    ys = [d * x + e * y + f for x, y in corners]
    return (min(xs), min(ys), max(xs), max(ys))


def touch(first, second):
    return (first[0] <= second[2] and second[0] <= first[2]
            and first[1] <= second[3] and second[1] <= first[3])


def groups(rects):
    """Rectangles gathered into the shapes that they join."""
    found = []
    for rect in rects:
        joined = [group for group in found if any(touch(rect, other) for other in group)]
        found = [group for group in found if group not in joined]
        found.append([rect] + [other for group in joined for other in group])
    return found


def outline(group):
    return (min(r[0] for r in group), min(r[1] for r in group),
            max(r[2] for r in group), max(r[3] for r in group))


def shapes(rects):
    """Outlines of the connected shapes that Magic stored as strips."""
    return [outline(group) for group in groups(rects)]


def corners_of(rect):
    return (rect.x0, rect.y0, rect.x1, rect.y1)

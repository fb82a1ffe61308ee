# ============================================================================
# test_build.py  Area table and ring manifest of the layout build
# ============================================================================

import json

import pytest

from kabcellkit import build
from kabcellkit.primitives import DiffPair, PnpArray


def test_cell_within_budget():
    assert build.area_row("vgu", 10.0, 50.0, 750.0).endswith("750  within")


def test_cell_just_over_budget():
    assert build.area_row("vgu", 10.0, 75.01, 750.0).endswith("over by 0 um2")
    assert "over by 250 um2" in build.area_row("vgu", 10.0, 100.0, 750.0)


def test_cell_at_budget_is_within():
    assert build.area_row("vgu", 10.0, 75.0, 750.0).endswith("within")


def test_cell_without_budget_says_so():
    assert build.area_row("vgu_pair", 11.55, 12.03, None).endswith("no share of its own in the item budget")


def test_every_budget_names_a_known_cell():
    # a budget under a misspelt name would never be printed
    known = {"vgu", "fgu", "coupling", "vb_replica", "bias", "sequencer", "vga"}
    assert set(build.block_budget()) <= known


# ----------------------------------------------------------------------------
# Manifest of the pairs and PNP arrays for the ring check
# ----------------------------------------------------------------------------

class Holder:
    def __init__(self, **attributes):
        self.__dict__.update(attributes)


def pair(name):
    return DiffPair(name, w=1, l=0.15, units=2)


def test_pairs_are_found_through_attributes():
    inner = Holder(pair=pair("deep"), numbers=[1, 2.0, "text"])
    cell = Holder(pair=pair("top"), parts=[inner, (pair("listed"),)], table={"key": pair("valued")})
    inner.owner = cell
    assert build.diff_pairs(cell) == ["deep", "listed", "top", "valued"]
    assert build.diff_pairs(pair("alone")) == ["alone"]
    assert build.diff_pairs(Holder(number=1, name="text")) == []


def test_pnp_arrays_are_found_through_attributes():
    inner = Holder(array=PnpArray("deep"), pair=pair("pair"))
    cell = Holder(parts=[inner, PnpArray("vbl", outer=0)], table={"key": PnpArray("valued")})
    inner.owner = cell
    assert build.pnp_arrays(cell) == ["deep", "valued", "vbl"]
    assert build.diff_pairs(cell) == ["pair"]
    assert build.pnp_arrays(PnpArray("alone")) == ["alone"]
    assert build.pnp_arrays(pair("pair")) == []


def test_block_manifest_lists_each_units_pair():
    # imported here, because klayout missing must fail this test alone
    from kabcellkit.checks import guard_rings

    manifest = build.ring_manifest(build.block_cells())
    cells = guard_rings.manifest_cells(json.loads(json.dumps(manifest)), "manifest")
    assert cells["vgu_pair"] == {"pairs": ["vgu_pair"], "pnp_arrays": []}
    assert cells["vgu"] == {"pairs": ["vgu_pair"], "pnp_arrays": []}
    assert cells["fgu"] == {"pairs": ["fgu_pair"], "pnp_arrays": []}
    assert cells["coupling"] == {"pairs": [], "pnp_arrays": []}


def test_manifest_lists_a_cells_pnp_arrays():
    from kabcellkit.checks import guard_rings

    cells = {"bias": Holder(core=PnpArray("bias_pnp"), vbl=PnpArray("bias_vbl", outer=0)),
             "vgu_pair": pair("vgu_pair")}
    listed = guard_rings.manifest_cells(json.loads(json.dumps(build.ring_manifest(cells))), "manifest")
    assert listed["bias"] == {"pairs": [], "pnp_arrays": ["bias_pnp", "bias_vbl"]}
    assert listed["vgu_pair"] == {"pairs": ["vgu_pair"], "pnp_arrays": []}


def test_failed_layout_leaves_no_manifest(tmp_path, monkeypatch):
    class Broken:
        ports = []

        def draw(self, tcl):
            raise RuntimeError("drawing failed")

    rings = tmp_path / "gds" / "rings.json"
    monkeypatch.setattr(build, "BUILD", tmp_path)
    monkeypatch.setattr(build, "RINGS", rings)
    rings.parent.mkdir()
    rings.write_text(json.dumps({"cells": {"vgu": {"pairs": ["vgu_pair"], "pnp_arrays": []}}}))
    with pytest.raises(RuntimeError, match="drawing failed"):
        build.layouts({"vgu": Broken()})
    assert not rings.exists()

# ============================================================================
# test_build.py  Area table of the layout build
# ============================================================================

from kabcellkit import build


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

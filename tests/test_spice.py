# ============================================================================
# test_spice.py  ngspice runner, printed figures and wrdata tables
# ============================================================================

import pytest

from kabcellkit import spice

DIVIDER = """* divider
{header}
v1 in 0 1.8
r1 in out 1k
r2 out 0 2k
.control
op
let half = v(out)
print half
.endc
.end
"""


def test_corners_are_the_locked_five():
    assert sorted(spice.corners()) == ["ff_cold", "ff_hot", "ss_cold", "ss_hot", "tt"]
    assert ".temp -40" in spice.corner_header("ss_cold")


def test_divider_by_hand(tmp_path):
    log = spice.run(DIVIDER.format(header=spice.corner_header("tt")), tmp_path, "divider")
    assert spice.figures(log, ["half"])["half"] == pytest.approx(1.2, rel=1e-9)


def test_broken_deck_fails(tmp_path):
    deck = DIVIDER.format(header="").replace("r2 out 0 2k", "r2 out 0 nonsense")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")


def test_missing_pdk_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.model_library()


def test_missing_figure_fails():
    with pytest.raises(spice.SimulationError, match="gain_db was not printed"):
        spice.figures("bw = 1.5e9\n", ["bw", "gain_db"])


def test_figures_read_signs_and_exponents():
    found = spice.figures("a = -1.5e-3\nb = +2\nnot a figure = x\n")
    assert found == {"a": -1.5e-3, "b": 2.0}


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("1 2\n3\n", "line 2 .* has 1 columns, not 2"),
    ("1 2\n3 x\n", "line 2 .* not numeric"),
    ("1 nan\n", "non-finite"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError, match=message):
        spice.read_table(path, 2)


def test_absent_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="is missing"):
        spice.read_table(tmp_path / "absent.txt", 2)


def test_table_reads_rows(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("1 2\n\n3 4\n")
    assert spice.read_table(path, 2).tolist() == [[1, 2], [3, 4]]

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


LOCKED = ["ff_cold", "ff_hot", "ss_cold", "ss_hot", "tt"]


def test_corners_hold_the_locked_five_and_the_crossings():
    assert sorted(spice.corners([spice.LIMITS])) == LOCKED
    every = spice.corners()
    assert set(LOCKED) < set(every)
    crossed = [name for name, corner in every.items()
               if corner["process"] in ("ss", "ff") and corner.get("res") == {"ss": "low", "ff": "high"}[corner["process"]]]
    assert len(crossed) == 4
    assert {every[name]["process"] for name in every} == {"tt", "ss", "ff", "sf", "fs"}


def test_corner_named_twice_fails(tmp_path):
    path = tmp_path / "again.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(spice.SimulationError, match="tt is defined twice"):
        spice.corners([spice.LIMITS, path])


@pytest.mark.parametrize("name", sorted(spice.corners()))
def test_header_loads_the_passives_of_its_corner(name):
    corner = spice.corners()[name]
    header = spice.corner_header(name)
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    res_file, cap_file, rescap = spice.PASSIVE_FILES[res][0], spice.PASSIVE_FILES[cap][1], spice.PASSIVE_FILES[res][2]
    assert f"parameters_fet_{corner['process']}.spice" in header
    assert f"continuous/parameters_{res_file}.spice" in header
    assert f"continuous/parameters_{cap_file}.spice" in header
    assert f"rescap/{rescap}.spice" in header and f"rescap/{rescap}__lin.spice" in header
    others = {key for key in spice.PASSIVE_FILES if key != res}
    for other in others:
        assert f"parameters_{spice.PASSIVE_FILES[other][0]}.spice" not in header
        assert f"rescap/{spice.PASSIVE_FILES[other][2]}.spice" not in header
    assert header.rstrip().endswith(f".temp {corner['temp']}")


def test_header_of_a_crossing_swaps_the_passives_against_the_process():
    header = spice.corner_header("ss_lowrc_hot")
    assert "parameters_fet_ss.spice" in header and "parameters_res_low.spice" in header
    assert "res_low__cap_low.spice" in header and ".temp 85" in header
    assert "parameters_res_high.spice" in spice.corner_header("ss_cold")


@pytest.mark.parametrize("res, cap", [("low", "high"), ("high", None), ("huge", "huge")])
def test_passives_that_are_no_pair_fail(res, cap):
    corner = {"name": "odd", "process": "ss", "temp": 27, "res": res}
    if cap:
        corner["cap"] = cap
    with pytest.raises(spice.SimulationError, match="no pair"):
        spice.passives(corner)


@pytest.mark.parametrize("text, message", [
    (".lib tt\n.include continuous/parameters_res_nom.spice\n.endl tt\n", "no section ss"),
    (".lib ss\n.include continuous/parameters_fet_ss.spice\n.endl ss\n", "does not name res_nom"),
])
def test_garbled_model_library_fails(tmp_path, monkeypatch, text, message):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(text)
    monkeypatch.setattr(spice, "model_library", lambda: library)
    with pytest.raises(spice.SimulationError, match=message):
        spice.corner_header("ss_cold")


def test_unknown_corner_has_no_header():
    with pytest.raises(spice.SimulationError, match="nocorner is not defined"):
        spice.corner_header("nocorner")


def test_resistor_follows_the_header(tmp_path):
    # A res_high_po read at three corners of one process: high above typical above low.
    values = {}
    for name in ("ss_lowrc_hot", "ss_hot"):
        deck = RESISTOR.format(header=spice.corner_header(name))
        log = spice.run(deck, tmp_path / name, "resistor")
        values[name] = spice.figures(log, ["ohm"])["ohm"]
    assert values["ss_hot"] / values["ss_lowrc_hot"] > 1.2


RESISTOR = """* resistor
{header}
v1 a 0 0.1
xr a b 0 sky130_fd_pr__res_high_po_0p35 l=4.8
vsense b 0 0
.control
op
let ohm = 0.1 / i(vsense)
print ohm
.endc
.end
"""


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

# ============================================================================
# test_mobility.py  Eq. (14) fit, nfet_01v8 sweep and sweep parser
# ============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from kabcellkit import spice
from kabcellkit.sizing import mobility

CASES = Path(__file__).parent / "cases"
VTH = 0.77
K = 1.5e-3


def synthetic(theta, alpha, square=False):
    vgs, vds = np.meshgrid(np.arange(0.9, 1.81, 0.05), np.arange(0.025, 1.01, 0.025))
    keep = vds <= vgs - VTH
    vgs, vds = vgs[keep], vds[keep]
    return vgs, vds, mobility.current(vgs, vds, VTH, K, theta, alpha, square)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_current_by_hand():
    # 0.75 * 1.5 mA/V2 * (0.5 V * 0.2 V) / (1 + 0.54 * 0.5 V)
    assert mobility.current(1.27, 0.2, VTH, K, 0.54, 0.75) == pytest.approx(88.58e-6, rel=1e-3)
    assert mobility.current(1.27, 0.2, VTH, K, 0.54, 0.75, square=True) == pytest.approx(70.87e-6, rel=1e-3)


@pytest.mark.parametrize("square", [False, True])
def test_synthetic_fit_is_exact(square):
    vgs, vds, id = synthetic(0.54, 0.75, square)
    result = mobility.fit(vgs, vds, id, VTH, K, square=square)
    assert result["theta"] == pytest.approx(0.54, rel=1e-7)
    assert result["alpha"] == pytest.approx(0.75, rel=1e-7)
    assert result["rms"] < 1e-9


def test_other_form_leaves_an_error():
    vgs, vds, id = synthetic(0.54, 0.75, square=True)
    result = mobility.fit(vgs, vds, id, VTH, K)
    assert result["rms"] > 0.05


@pytest.mark.parametrize("change, message", [
    (lambda vgs, vds, id: (vgs, vds, -id), "above zero"),
    (lambda vgs, vds, id: (vgs - 0.5, vds, id), "above zero"),
    (lambda vgs, vds, id: (vgs, vds, id[:-1]), "one length"),
    (lambda vgs, vds, id: (vgs[:2], vds[:2], id[:2]), "cannot fit"),
    (lambda vgs, vds, id: (vgs, vds, np.where(vgs > 1.5, np.nan, id)), "non-finite"),
])
def test_bad_fit_data_fails(change, message):
    with pytest.raises(ValueError, match=message):
        mobility.fit(*change(*synthetic(0.54, 0.75)), VTH, K)


def test_triode_edges():
    data = {"vth": 0.7, "vgs": np.array([0.79, 0.8, 1.2, 1.2]),
            "vds": np.array([0.05, 0.05, 0.5, 0.51]), "id": np.ones(4)}
    vgs, vds, _ = mobility.triode(data, margin=0.1)
    assert vgs.tolist() == [0.8, 1.2] and vds.tolist() == [0.05, 0.5]


def test_transconductance_by_hand():
    # 0.03 m2/Vs * 3.9 * 8.854e-12 F/m / 4.148 nm / 0.15, then u0 of 0.04 at
    # (300.15 K / 303.15 K)^-1.5 = 1.01503
    card = dict.fromkeys(mobility.CARD, 0.0)
    card.update(u0=0.03, toxe=4.148e-9, epsrox=3.9, tnom=300.15, binunit=2)
    assert mobility.transconductance(card, 1e-7, 1e-6, 0.15, 27) == pytest.approx(1.6649e-3, rel=1e-4)

    card.update(lu0=1e-9, ute=-1.5, tnom=303.15)
    assert mobility.transconductance(card, 1e-7, 1e-6, 0.15, 27) == pytest.approx(2.2533e-3, rel=1e-4)


def test_card_parameter_missing_fails():
    log = "\n".join(f"  {name}   1.0" for name in mobility.CARD if name != "toxe")
    with pytest.raises(spice.SimulationError, match="toxe was not printed"):
        mobility.read_card(log)


# ----------------------------------------------------------------------------
# Real sweep
# ----------------------------------------------------------------------------

def test_fit_reproduces_sweep(tmp_path):
    data = mobility.sweep(0.15, tmp_path, vgs_step=0.1, vds_step=0.1)
    assert data["id"].size == 19 * 18
    assert 0.5 < data["vth"] < 1.0

    vgs, vds, id = mobility.triode(data)
    for square in (False, True):
        result = mobility.fit(vgs, vds, id, data["vth"], data["k"], square=square)
        model = mobility.current(vgs, vds, data["vth"], data["k"], result["theta"],
                                 result["alpha"], square)
        error = model / id - 1.0
        assert np.sqrt(np.mean(error ** 2)) == pytest.approx(result["rms"], rel=1e-9)
        assert np.abs(error).max() <= result["worst"] + 1e-12
        if square:
            assert result["rms"] < printed
        printed = result["rms"]


# ----------------------------------------------------------------------------
# Sweep file and results file
# ----------------------------------------------------------------------------

def test_good_sweep_file():
    vgs, vds, id = mobility.read_sweep(CASES / "mobility_sweep_good.txt", *mobility.grid(0.9, 0.9))
    assert vgs.tolist() == [0.0, 0.0, 0.9, 0.9, 1.8, 1.8]
    assert vds.tolist() == [0.9, 1.8] * 3
    assert id[-1] == 4e-4


@pytest.mark.parametrize("name, message", [
    ("empty", "is empty"),
    ("short", "holds 4 points, the sweep asked for 6"),
    ("ragged", "line 6 .* has 2 columns"),
    ("garbled", "line 3 .* is not numeric"),
    ("nan", "line 4 .* non-finite"),
    ("offgrid", "line 3 .* off the sweep grid"),
    ("absent", "is missing"),
])
def test_bad_sweep_file_fails(name, message):
    with pytest.raises(spice.SimulationError, match=message):
        mobility.read_sweep(CASES / f"mobility_sweep_{name}.txt", *mobility.grid(0.9, 0.9))


def test_step_must_divide_supply():
    with pytest.raises(ValueError, match="does not divide"):
        mobility.grid(0.07, 0.1)


def test_load(tmp_path):
    record = dict.fromkeys(mobility.KEYS, 1.0)
    path = tmp_path / "mobility.json"
    path.write_text(json.dumps({"lengths": {"0.15": record, "0.5": record}}))
    assert sorted(mobility.load(path)) == [0.15, 0.5]

    del record["rms_square"]
    path.write_text(json.dumps({"lengths": {"0.15": record}}))
    with pytest.raises(spice.SimulationError, match="lacks rms_square"):
        mobility.load(path)


@pytest.mark.parametrize("path, message", [
    (CASES / "mobility_garbled.json", "is garbled"),
    (CASES / "mobility_absent.json", "is missing"),
])
def test_bad_results_file_fails(path, message):
    with pytest.raises(spice.SimulationError, match=message):
        mobility.load(path)

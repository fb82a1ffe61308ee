# ============================================================================
# test_pseudo_exp.py  Pseudo-exponential range against hand values
# ============================================================================

import json
import math

import numpy as np
import pytest

from kabcellkit.sizing import pseudo_exp


# ----------------------------------------------------------------------------
# Hand values at x = 0.75
# ----------------------------------------------------------------------------

def test_values_at_075():
    assert pseudo_exp.pseudo(0.75) == pytest.approx(0.5, abs=1e-12)
    assert pseudo_exp.exponential(0.75) == pytest.approx(0.4724, abs=1e-4)
    assert pseudo_exp.deviation_db(0.75) == pytest.approx(0.494, abs=1e-3)


def test_deviation_sign_and_symmetry():
    assert pseudo_exp.deviation_db(-0.75) == pytest.approx(-0.494, abs=1e-3)
    assert pseudo_exp.deviation_db(0.0) == 0.0


def test_spans_over_075():
    assert pseudo_exp.span_db(pseudo_exp.pseudo, -0.75, 0.75) == pytest.approx(12.04, abs=0.01)
    assert pseudo_exp.span_db(pseudo_exp.exponential, -0.75, 0.75) == pytest.approx(13.03, abs=0.01)


def test_span_either_slope():
    rising = pseudo_exp.span_db(np.exp, -0.75, 0.75)
    falling = pseudo_exp.span_db(pseudo_exp.exponential, -0.75, 0.75)
    assert rising == pytest.approx(falling, rel=1e-12)


def test_span_needs_ordered_bounds():
    with pytest.raises(ValueError, match="must lie below"):
        pseudo_exp.span_db(pseudo_exp.pseudo, 0.75, -0.75)


# ----------------------------------------------------------------------------
# Range against the limit
# ----------------------------------------------------------------------------

def test_range_at_half_db():
    x_low, x_high = pseudo_exp.range_within(0.5)
    assert x_high == pytest.approx(0.7535, abs=1e-4)
    assert x_low == pytest.approx(-x_high, abs=1e-12)
    assert pseudo_exp.deviation_db(x_high) == pytest.approx(0.5, abs=1e-9)


def test_limit_just_past_half_db_is_wider():
    narrow = pseudo_exp.range_within(0.5)
    wide = pseudo_exp.range_within(0.51)
    assert wide[0] < narrow[0] and wide[1] > narrow[1]


@pytest.mark.parametrize("limit", [-0.5, 0.0, math.nan, math.inf, None, "0.5"])
def test_bad_limit_fails(limit):
    with pytest.raises(ValueError, match="limit"):
        pseudo_exp.range_within(limit)


def test_main_writes_figures(tmp_path, monkeypatch, capsys):
    output = tmp_path / "pseudo_exp.json"
    monkeypatch.setattr(pseudo_exp, "OUTPUT", output)
    pseudo_exp.main()
    result = json.loads(output.read_text())
    assert result["span_exponential_075_db"] == pytest.approx(13.03, abs=0.01)
    assert "x_high" in capsys.readouterr().out

# ============================================================================
# test_bias_figure.py  Bias temperature figure on synthetic values files
# ============================================================================

import subprocess
import sys

import pytest

from kabcellkit import spice

GENERATOR = spice.ROOT / "doc" / "figures" / "bias_temperature.py"
CORNERS = ("tt", "ss_hot", "ff_hot")
TEMPERATURES = (-40.0, 27.0, 85.0)
HEADER = "row,where,value,unit,netlist\n"


def values_text(corner, temperatures=TEMPERATURES, extra=""):
    lines = [HEADER]
    for temperature in temperatures:
        lines.append(f"bias_tail,{corner} temp={temperature},{300 + temperature},uA,extracted\n")
        lines.append(f"bias_vbl,{corner} temp={temperature},{1.25 + temperature / 1e4},V,extracted\n")
    return "".join(lines) + extra


def write_runs(root, texts=None):
    for corner in CORNERS:
        folder = root / corner / "spec"
        folder.mkdir(parents=True)
        (folder / "values.csv").write_text((texts or {}).get(corner, values_text(corner)))
    return root


def generate(runs, output):
    return subprocess.run([sys.executable, str(GENERATOR), "--runs", str(runs), "--output", str(output)],
                          capture_output=True, text=True)


def test_figure_and_table_from_good_runs(tmp_path):
    output = tmp_path / "bias.png"
    result = generate(write_runs(tmp_path / "runs"), output)
    assert result.returncode == 0, result.stderr
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    lines = result.stdout.splitlines()
    assert len(lines) == 1 + len(CORNERS) * len(TEMPERATURES)
    assert lines[1].split() == ["tt", "-40", "260.0", "1.2460"]


@pytest.mark.parametrize("corner, text, says", [
    ("ss_hot", HEADER, "0 temperatures"),
    ("ff_hot", values_text("ff_hot", TEMPERATURES[:1]), "1 temperatures"),
    ("tt", values_text("tt", extra="bias_tail,tt temp=x,1,uA,extracted\n"), "unparsed line"),
    ("tt", values_text("tt", extra="bias_vbl,ss_hot temp=5,1.25,V,extracted\n"), "unparsed place"),
    ("tt", values_text("tt", extra="bias_vbl,tt temp=5,1.25,V,extracted\n"), "different temperatures"),
    ("tt", "garbled\n", "no row, where and value"),
])
def test_bad_values_fail_and_leave_no_figure(tmp_path, corner, text, says):
    output = tmp_path / "bias.png"
    output.write_bytes(b"old")
    result = generate(write_runs(tmp_path / "runs", {corner: text}), output)
    assert result.returncode == 1
    assert says in result.stderr
    assert not output.exists()


def test_missing_corner_fails(tmp_path):
    runs = write_runs(tmp_path / "runs")
    (runs / "ff_hot" / "spec" / "values.csv").unlink()
    result = generate(runs, tmp_path / "bias.png")
    assert result.returncode == 1
    assert "missing" in result.stderr

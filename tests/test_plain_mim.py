# ----------------------------------------------------------------------------
# test_plain_mim.py  MIM plate-to-plate capacitance taken out of netlists
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts/plain_mim.py"
UNIT = 22.4475e-15

NETLIST = """* cell, extracted by Magic
.subckt cell a b c d
X1 a b sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7
X2 a b sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7
X3 c d sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7
X4 c d sky130_fd_pr__cap_mim_m3_1 l=11.2 w=11.2
X5 a c sky130_fd_pr__pfet_01v8 w=2 l=0.5
C1 b a 5e-14
C2 c d 4.5e-14
C3 a c 1e-15
.ends cell
"""


def run(tmp_path, text):
    source = tmp_path / "in.spice"
    target = tmp_path / "out" / "in.spice"
    if text is not None:
        source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                            capture_output=True, text=True)
    return result, target


def capacitors(path):
    caps = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C"):
            caps[fields[0]] = (fields[1], fields[2], float(fields[3]))
    return caps


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_each_pair_loses_its_own_units_by_area(tmp_path):
    result, target = run(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    caps = capacitors(target)
    assert caps["C1"][:2] == ("b", "a")
    assert caps["C1"][2] == pytest.approx(5e-14 - 2 * UNIT, rel=1e-5)
    small = UNIT * (11.2 / 15.7) ** 2
    assert caps["C2"][2] == pytest.approx(4.5e-14 - UNIT - small, rel=1e-5)
    assert caps["C3"][2] == 1e-15


def test_devices_and_order_are_kept(tmp_path):
    result, target = run(tmp_path, NETLIST)
    old = [line for line in NETLIST.splitlines() if not line.startswith("C")]
    new = [line for line in target.read_text().splitlines()[1:] if not line.startswith("C")]
    assert new == old


def test_suffixed_values_and_continuations(tmp_path):
    text = NETLIST.replace("C1 b a 5e-14", "C1 b a\n+ 50f")
    result, target = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    assert capacitors(target)["C1"][2] == pytest.approx(5e-14 - 2 * UNIT, rel=1e-5)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
def test_missing_input(tmp_path):
    result, target = run(tmp_path, None)
    assert result.returncode != 0 and "cannot read" in result.stderr
    assert not target.exists()


@pytest.mark.parametrize("text, message", [
    ("garbage\n", "no .subckt"),
    (NETLIST.replace(".ends cell\n", ""), "no .ends"),
    (NETLIST.replace("C1 b a 5e-14", "C1 b a five"), "not a number"),
    (NETLIST.replace("X1 a b sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7",
                     "X1 a b sky130_fd_pr__cap_mim_m3_1 l=15.7"), "without w and l"),
])
def test_garbled_input(tmp_path, text, message):
    result, target = run(tmp_path, text)
    assert result.returncode != 0 and message in result.stderr
    assert not target.exists()


def test_pair_without_capacitor(tmp_path):
    result, _ = run(tmp_path, NETLIST.replace("C2 c d 4.5e-14\n", ""))
    assert result.returncode != 0 and "c and d" in result.stderr


def test_negative_result(tmp_path):
    result, target = run(tmp_path, NETLIST.replace("C1 b a 5e-14", "C1 b a 4e-14"))
    assert result.returncode != 0 and "would be" in result.stderr
    assert not target.exists()

# ----------------------------------------------------------------------------
# test_clamp_copy.py  the clamp testbench's regulator follows the top level
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "build" / "citron_ldo.top.spice"
BENCH = ROOT / "benches" / "clamp.sp"

# probes in series with the clamp's ports, and the sense line joined at the load
RENAMES = {"gate_c": "gate", "vout_c": "vout", "ib_c": "ibf", "vsense": "vout"}


def top_blocks(text):
    body = re.search(r"^\.subckt citron_ldo\b.*?^\.ends\b", text, re.M | re.S | re.I)
    assert body, "no subcircuit citron_ldo"
    blocks = {}
    for line in body[0].splitlines()[1:-1]:
        fields = line.split()
        if fields and fields[0][0] in "xX":
            blocks[fields[-1]] = [RENAMES.get(node, node) for node in fields[1:-1]]
    assert blocks, "citron_ldo holds no instances"
    return blocks


def bench_blocks(text, cells):
    section = re.search(r"^\* Regulator with the clamp's ports probed\n\* -{10,}$(.*?)^\* -{10,}$",
                        text, re.M | re.S)
    assert section, "the clamp testbench has no probed regulator section"
    blocks = {}
    for line in section[1].splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX" and fields[-1] in cells:
            assert fields[-1] not in blocks, f"{fields[-1]} placed twice"
            blocks[fields[-1]] = [RENAMES.get(node, node) for node in fields[1:-1]]
    return blocks


def test_copy_equals_top_level():
    assert TOP.exists(), "build/citron_ldo.top.spice is missing: run make netlist"
    top = top_blocks(TOP.read_text())
    assert bench_blocks(BENCH.read_text(), top) == top


def test_swapped_node_is_caught():
    top = top_blocks(TOP.read_text())
    text = BENCH.read_text().replace("Xamp     vin vss fb target", "Xamp     vin vss target fb")
    assert bench_blocks(text, top) != top


def test_missing_block_is_caught():
    top = top_blocks(TOP.read_text())
    text = re.sub(r"^Xdiv .*$", "", BENCH.read_text(), flags=re.M)
    assert bench_blocks(text, top) != top


def test_garbled_top_fails():
    with pytest.raises(AssertionError):
        top_blocks("* no subcircuit here\n")

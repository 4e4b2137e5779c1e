# ----------------------------------------------------------------------------
# test_r3_copy.py  the testbench copy of R3 follows the LTE buffer
# ----------------------------------------------------------------------------
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STRIP = re.compile(r"^XR3\w*\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__res_\w+)\s+l=(\S+)\s*$",
                   re.I | re.M)


def strips(path, subcircuit):
    text = path.read_text()
    body = re.search(rf"^\.subckt {subcircuit}\b.*?^\.ends\b", text, re.M | re.S)
    assert body, f"{path.name} holds no subcircuit {subcircuit}"
    found = [(model.lower(), float(length)) for model, length in STRIP.findall(body[0])]
    assert found, f"{path.name} holds no R3 strips"
    return found


def test_copy_equals_buffer_r3():
    buffer = strips(ROOT / "cells" / "lte_buffer.spice", "lte_buffer")
    copy = strips(ROOT / "benches" / "r3_copy.spice", "r3_copy")
    assert copy == buffer


def test_copy_is_one_chain():
    text = (ROOT / "benches" / "r3_copy.spice").read_text()
    nodes = [line.split()[1:3] for line in text.splitlines() if re.match(r"XR3", line, re.I)]
    assert nodes, "r3_copy.spice holds no R3 strips"
    assert nodes[0][0] == "top" and nodes[-1][1] == "0"
    assert all(left[1] == right[0] for left, right in zip(nodes, nodes[1:]))

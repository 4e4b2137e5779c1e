# ----------------------------------------------------------------------------
# test_mismatch_groups.py  mismatch group copies and sample statistics
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import mismatch_groups as mm  # noqa: E402

CELL = """.subckt pair vin vss inp inn out
XM1 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=4
XM2 n2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=4
XR1 out nd vss sky130_fd_pr__res_high_po w=0.35 l=20
CW1 out vss 5f
.ends pair
"""


def write_log(folder, vdd, sample, text):
    run = folder / "dc" / f"tt_vdd_{vdd}_sample_{sample}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


# known answers
def test_freeze_marks_only_devices_not_drawn():
    frozen = mm.freeze(CELL, "pair", {("pair", "XM1")}).splitlines()
    assert frozen[1].endswith("nf=4")
    assert frozen[2].endswith("nf=4 mult=1e12")
    assert frozen[3].endswith("l=20 mult=1e12")
    assert frozen[4] == "CW1 out vss 5f"


def test_groups_cover_every_device_once():
    cells, _ = mm.read_cells(ROOT / "cells")
    every = mm.drawn_set(cells, "all")
    seen = set()
    for group in list(mm.GROUPS) + ["rest"]:
        drawn = mm.drawn_set(cells, group)
        assert not drawn & seen
        seen |= drawn
    assert seen == every
    assert mm.drawn_set(cells, "pair") == {("error_amp", f"XM{side}{unit}")
                                           for side in "12" for unit in "ABCD"}


def test_sigma_is_the_sample_deviation():
    assert mm.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944)


def test_samples_read_from_logs(tmp_path):
    for sample, value in ((1, 1.20), (2, 1.21)):
        write_log(tmp_path, "1.98", sample, f"vout_min_v = {value}\nvout_max_v = {value + 0.01}\n")
    values = mm.read_samples(tmp_path, "1.98", 2)
    assert values["vout_max_v"] == pytest.approx([1.21, 1.22])


# inputs that must fail
def test_missing_sample_fails(tmp_path):
    write_log(tmp_path, "1.98", 1, "vout_min_v = 1.2\nvout_max_v = 1.21\n")
    with pytest.raises(mm.MismatchError, match="missing run"):
        mm.read_samples(tmp_path, "1.98", 2)


def test_garbled_figure_fails(tmp_path):
    write_log(tmp_path, "1.98", 1, "vout_min_v = nan?\nvout_max_v = 1.21\n")
    with pytest.raises(mm.MismatchError, match="not a number"):
        mm.read_samples(tmp_path, "1.98", 1)


def test_absent_figure_fails(tmp_path):
    write_log(tmp_path, "1.98", 1, "error: load sweep did not finish\n")
    with pytest.raises(mm.MismatchError, match="no vout_min_v"):
        mm.read_samples(tmp_path, "1.98", 1)


def test_cell_without_subckt_fails():
    with pytest.raises(mm.MismatchError, match="subckt"):
        mm.kit_instances("XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(mm.MismatchError, match="missing cell"):
        mm.read_cells(tmp_path)


def test_unmatched_group_fails():
    with pytest.raises(mm.MismatchError, match="no instance"):
        mm.drawn_set({"error_amp": CELL.replace("pair", "error_amp")}, "fold")


def test_mult_already_set_fails():
    with pytest.raises(mm.MismatchError, match="already sets mult"):
        mm.freeze(CELL.replace("nf=4\nXM2", "nf=4 mult=2\nXM2"), "pair", set())


# kit models, three seeds
def test_frozen_devices_hold_and_drawn_ones_vary(tmp_path):
    readings = mm.check_freeze(tmp_path, os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert len({reading["pfet_d"] for reading in readings}) == 3
    assert len({reading["pfet_f"] for reading in readings}) == 1


def test_freeze_check_without_models_fails(tmp_path):
    with pytest.raises(mm.MismatchError, match="did not run"):
        mm.check_freeze(tmp_path, tmp_path / "no_pdk")


# extracted cells: each finger a device, drain and source in either order
EXTRACTED = """.subckt pair vin vss inp inn out
X0 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=1
X1 tail inp n1 tail sky130_fd_pr__pfet_01v8_lvt w=15 l=1
X2 n2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=1
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
X4 out net_3_4 vss sky130_fd_pr__res_high_po w=0.35 l=10
Cw1 n1 n2 1f
.ends pair
"""


def test_extracted_devices_take_the_schematic_names():
    names = mm.schematic_names(CELL, EXTRACTED)
    assert names["X0"] == ("XM1",)
    assert names["X1"] == ("XM1",)
    assert names["X2"] == ("XM2",)
    assert names["X3"] == ()
    assert names["X4"] == ("XR1",)


def test_extracted_group_holds_every_finger_of_one_side():
    cells = {"pair": EXTRACTED}
    aliases = {"pair": mm.schematic_names(CELL, EXTRACTED)}
    mm.GROUPS["side1"] = ("side 1", {"pair": r"XM1$"})
    try:
        assert mm.drawn_set(cells, "side1", aliases) == {("pair", "X0"), ("pair", "X1")}
    finally:
        del mm.GROUPS["side1"]


def test_mosfet_with_three_nets_fails():
    with pytest.raises(mm.MismatchError, match="four nets"):
        mm.device_key("X9 a b c sky130_fd_pr__nfet_01v8 w=1 l=1".split())

# ----------------------------------------------------------------------------
# test_crossings_table.py  crossings tables from run logs
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("crossings_table", ROOT / "scripts/crossings_table.py")
crossings_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings_table)

DOCUMENT = "Crossings\n=========\n\n.. crossings tables begin\nstale table\n.. crossings tables end\n\nTail.\n"


def write_run(folder, bench, corner, lines, code):
    (folder / f"{bench}.{corner}.log").write_text("\n".join(lines) + "\n")
    (folder / f"{bench}.{corner}.rc").write_text(f"{code}\n")


def test_figures_and_rows_land_in_their_corner(tmp_path):
    write_run(tmp_path, "lte_loop", "ss_cold_high_vin",
              ["lte_loop ss_cold_high_vin iload=0.0: pm_deg=34.5, pm_fu_hz=5e6, crossings=2",
               "row lte_loop_margin, missed on the schematic: 34.5 deg (at least 45)"], 1)
    write_run(tmp_path, "lte_loop", "ff_hot_low_vin",
              ["lte_loop ff_hot_low_vin iload=0.0: pm_deg=61.2, pm_fu_hz=4e6, crossings=1",
               "row lte_loop_margin, met on the schematic: 61.2 deg (at least 45)"], 0)
    document = tmp_path / "crossings.rst"
    document.write_text(DOCUMENT)
    crossings_table.main(tmp_path, document)
    text = document.read_text()
    lines = text.splitlines()
    cold = next(line for line in lines if line.strip().startswith("ss_cold_high_vin") and "34.5" in line)
    hot = next(line for line in lines if line.strip().startswith("ff_hot_low_vin") and "61.2" in line)
    assert "lte_loop_margin missed" in cold and "row missed" in cold
    assert "lte_loop_margin met" in hot and "61.2" not in cold
    assert "stale table" not in text and text.endswith("Tail.\n")


def test_run_without_figures_is_failed_not_blank(tmp_path):
    write_run(tmp_path, "dc", "ss_hot_low_rc", ["error: load sweep did not finish"], 1)
    code, figures, rows, state = crossings_table.read_run(tmp_path, "dc", "ss_hot_low_rc")
    assert code == 1 and figures == {} and state.startswith("failed (exit 1)")
    assert crossings_table.read_run(tmp_path, "dc", "ff_hot_high_rc")[3] == "not run"


def test_missing_runs_or_markers_fail(tmp_path):
    document = tmp_path / "crossings.rst"
    document.write_text(DOCUMENT)
    with pytest.raises(SystemExit):
        crossings_table.main(tmp_path, document)
    write_run(tmp_path, "dc", "ss_hot_low_rc", ["dc ss_hot_low_rc: vout_min_v=1.17"], 0)
    document.write_text("Crossings\n=========\n")
    with pytest.raises(SystemExit):
        crossings_table.main(tmp_path, document)

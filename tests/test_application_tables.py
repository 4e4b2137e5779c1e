# ----------------------------------------------------------------------------
# test_application_tables.py  application tables from run logs
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("application_tables",
                                              ROOT / "scripts/application_tables.py")
application_tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(application_tables)

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def write_run(folder, name, lines, code=0):
    """The log of one signoff sim, and a run.log for each point that ran."""
    (folder / f"{name}.log").write_text("\n".join(lines) + "\n")
    (folder / f"{name}.rc").write_text(f"{code}\n")
    for line in lines:
        head, _, figures = line.partition(": ")
        words = head.split()
        if len(words) < 2 or "=" not in figures:
            continue
        point = words[1] + "".join(f"_{word.replace('=', '_')}" for word in words[2:])
        run = folder / name / "spec" / words[0] / point
        run.mkdir(parents=True, exist_ok=True)
        echoes = [pair.replace("=", " = ") for pair in figures.split(", ")]
        (run / "run.log").write_text("\n".join(echoes) + "\n")


def dropout_line(corner, dropout):
    return (f"dropout {corner} iload=0.05: vin_ref_v=1.615, vout_ref_v=1.1842, vin_1pct_v=1.4966, "
            f"vin_3pct_v=1.4729, dropout_1pct_mv={dropout}, dropout_3pct_mv=324.25")


def test_known_dropout_run(tmp_path):
    lines = [dropout_line(corner, 300 + index) for index, corner in enumerate(CORNERS)]
    lines.append("Not a sign-off. Schematic of pass_device; runs in build/application/dropout/spec")
    write_run(tmp_path, "dropout", lines)
    lines = application_tables.dropout_table(tmp_path)
    assert lines[0] == ".. list-table:: Dropout at 50 mA"
    start = lines.index("   * - ss_hot")
    assert lines[start + 1:start + 5] == ["     - 1.615", "     - 1.1842", "     - 1.497", "     - 302"]


def test_failed_point_is_shown_not_dropped(tmp_path):
    lines = [dropout_line(corner, 320) for corner in CORNERS[:4]]
    lines.append("dropout ff_hot iload=0.05: the measure vin_3 found nothing, and other figures rest on it")
    write_run(tmp_path, "dropout", lines, code=1)
    text = "\n".join(application_tables.dropout_table(tmp_path))
    assert text.count("failed") == 6


def test_garbled_figure_fails(tmp_path):
    lines = [dropout_line(corner, 320) for corner in CORNERS]
    lines[2] = lines[2].replace("dropout_1pct_mv=320", "dropout_1pct_mv=3.2.0")
    write_run(tmp_path, "dropout", lines)
    with pytest.raises(application_tables.RunError, match="not a number"):
        application_tables.dropout_table(tmp_path)


def test_missing_or_repeated_point_fails(tmp_path):
    lines = [dropout_line(corner, 320) for corner in CORNERS[:4]]
    write_run(tmp_path, "dropout", lines)
    with pytest.raises(application_tables.RunError, match="0 points at ff_hot"):
        application_tables.dropout_table(tmp_path)
    write_run(tmp_path, "dropout", lines + [dropout_line("ff_hot", 1)] * 2)
    with pytest.raises(application_tables.RunError, match="2 points at ff_hot"):
        application_tables.dropout_table(tmp_path)
    with pytest.raises(SystemExit):
        application_tables.main(["application", str(tmp_path / "absent")])


def test_figures_past_the_summary_come_from_the_run_log(tmp_path):
    lines = [dropout_line(corner, 320) for corner in CORNERS]
    lines[1] = lines[1].split(", dropout_1pct_mv")[0] + " and 2 more"
    write_run(tmp_path, "dropout", lines)
    log = tmp_path / "dropout/spec/dropout/ss_cold_iload_0.05/run.log"
    log.write_text(log.read_text() + "dropout_1pct_mv = 321.4\ndropout_3pct_mv = 330\n")
    lines = application_tables.dropout_table(tmp_path)
    start = lines.index("   * - ss_cold")
    assert lines[start + 4:start + 7] == ["     - 321", "     - 1.473", "     - 330"]
    log.unlink()
    with pytest.raises(application_tables.RunError, match="no .*run.log"):
        application_tables.dropout_table(tmp_path)


def test_cap_range_marks_low_margin(tmp_path):
    for corner in ("ff_cold", "ss_hot"):
        lines = []
        for load in (0.0, 0.001, 0.05):
            for esr in (0.0, 0.2):
                margin = 40.0 if (corner, load, esr) == ("ss_hot", 0.05, 0.0) else 60.0 + esr
                lines.append(f"loop {corner} cout=1e-06 esl=1e-09 esr={esr} iload={load} vdd=1.8: "
                             f"pm_deg={margin}, gm_db=30, fu_hz=1e6, pm_fu_hz=1e6, crossings=1")
        write_run(tmp_path, f"loop_{corner}", lines)
    application_tables.cap_range(tmp_path)
    table = (tmp_path / "cap_range.rst").read_text()
    assert "40.0, ss_hot 50 mA (under 45)" in table and "60.2, ff_cold 0 mA" in table
    assert len((tmp_path / "cap_range.csv").read_text().splitlines()) == 13


def test_known_enable_input_run(tmp_path):
    lines = [f"enable_input {corner}: en_rising_v=1.0{index}, en_falling_v=0.65, en_rising_ratio=0.59, "
             f"en_falling_ratio=0.36, en_hysteresis_mv=41{index}" for index, corner in enumerate(CORNERS)]
    write_run(tmp_path, "enable_input", lines)
    lines = application_tables.enable_input_table(tmp_path)
    start = lines.index("   * - ff_cold")
    assert lines[start + 1:start + 3] == ["     - 1.030", "     - 0.650"]
    assert lines[start + 5] == "     - 413"


def test_missing_enable_input_run_fails(tmp_path):
    with pytest.raises(Exception):
        application_tables.enable_input_table(tmp_path)

# ----------------------------------------------------------------------------
# test_loop.py  loop-gain margins on loops of known answer
# ----------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from citron import loop

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FREQUENCY = np.logspace(0, 9, 9 * 50 + 1)


# ----------------------------------------------------------------------------
# Probe files and figures
# ----------------------------------------------------------------------------
def write_probe(directory, name, frequency, gain, source=50.0, load=2e3):
    """wrdata files of both runs, for a loop broken between a source and a load resistance."""
    amplifier = gain * (load + source) / load
    denominator = 1 + amplifier + source / load
    voltage_v = 1 / denominator
    voltage_i = source / denominator
    runs = {"v": (voltage_v, -voltage_v / load), "i": (voltage_i, 1 - voltage_i / load)}
    for suffix, (voltage, current) in runs.items():
        columns = [frequency, voltage.real, voltage.imag, frequency, current.real, current.imag]
        np.savetxt(directory / f"{name}_{suffix}.txt", np.column_stack(columns), fmt="%.8e")


def parse(text):
    figures = {}
    for line in text.splitlines():
        if "=" in line:
            key, value = line.split("=")
            figures[key.strip()] = float(value)
    return figures


def figures_of(directory, name, capsys):
    assert loop.main([name, "--dir", str(directory)]) == 0
    return parse(capsys.readouterr().out)


def run_command(name, directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", "citron.loop", name], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def run_ngspice(deck, directory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    done = subprocess.run([ngspice, "-b", str(CASES / deck)], cwd=directory,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def two_pole_answer(gain, pole_1, pole_2):
    """Crossover and margin of gain / ((1 + jf/pole_1)(1 + jf/pole_2))."""
    ratio = (pole_2 / pole_1) ** 2
    b = 1 + 1 / ratio
    u = (-b + math.sqrt(b * b - 4 * (1 - gain * gain) / ratio)) * ratio / 2
    crossover = pole_1 * math.sqrt(u)
    phase = math.degrees(math.atan(crossover / pole_1) + math.atan(crossover / pole_2))
    return crossover, 180 - phase


def esl_loop(frequency, transconductance, poles, lag=None):
    """Loop gain into 20 Ohm beside 1 uF, 10 mOhm and 1 nH, and its phase summed factor by factor."""
    s = 2j * np.pi * frequency
    series = 0.01 + s * 1e-9 + 1 / (s * 1e-6)
    node = 20 * series / (20 + series)
    gain = transconductance * node
    phase = np.degrees(np.angle(node))
    stages = [(None, pole) for pole in poles] + ([lag] if lag else [])
    for zero, pole in stages:
        gain = gain / (1 + 1j * frequency / pole)
        phase = phase - np.degrees(np.arctan(frequency / pole))
        if zero:
            gain = gain * (1 + 1j * frequency / zero)
            phase = phase + np.degrees(np.arctan(frequency / zero))
    return gain, phase


def dense_crossings(transconductance, poles, lag=None):
    """Frequency and margin of every 0 dB crossing on a fine grid."""
    frequency = np.logspace(2, 9, 700001)
    gain, phase = esl_loop(frequency, transconductance, poles, lag)
    above = np.abs(gain) >= 1
    index = np.nonzero(above[:-1] != above[1:])[0]
    return frequency[index], 180 - np.abs(phase[index])


ESL_LATE = (20, [20e6, 150e6, 150e6, 150e6], None)
ESL_FIRST = (75, [20e6, 60e6, 100e6], (1e6, 0.2e6))


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
def test_loop_gain_recovers_known_gain(tmp_path):
    gain = 75 / (1 + 1j * FREQUENCY / 1e3) * np.exp(-1j * FREQUENCY / 1e7)
    write_probe(tmp_path, "known", FREQUENCY, gain)
    frequency, run_v, run_i = loop.read_runs(tmp_path, "known")
    assert np.allclose(loop.loop_gain(run_v, run_i), gain, rtol=1e-5)
    assert loop.loop_gain(run_v, run_i)[0].real == pytest.approx(75, rel=1e-5)


# ----------------------------------------------------------------------------
# Margins of known loops
# ----------------------------------------------------------------------------
def test_one_pole(tmp_path, capsys):
    write_probe(tmp_path, "one", FREQUENCY, 75 / (1 + 1j * FREQUENCY / 1e3))
    assert loop.main(["one", "--dir", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    figures = parse(text)
    crossover = 1e3 * math.sqrt(75 ** 2 - 1)
    assert figures["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(crossover / 1e3)), abs=0.2)
    assert figures["fu_hz"] == pytest.approx(crossover, rel=0.01)
    assert figures["pm_fu_hz"] == figures["fu_hz"]
    assert figures["crossings"] == 1
    assert "gm_db" not in figures
    assert "# no gain margin" in text


def test_coarse_grid_interpolates_in_log_frequency(tmp_path, capsys):
    coarse = np.logspace(0, 9, 9 * 5 + 1)
    crossover = 10 ** 4.1
    write_probe(tmp_path, "coarse", coarse, crossover / (1j * coarse))
    figures = figures_of(tmp_path, "coarse", capsys)
    assert figures["fu_hz"] == pytest.approx(crossover, rel=0.002)
    assert figures["pm_deg"] == pytest.approx(90, abs=0.1)


def test_leading_crossing(tmp_path, capsys):
    write_probe(tmp_path, "lead", FREQUENCY, 0.1 * (1 + 1j * FREQUENCY / 1e3) ** 2 / (1 + 1j * FREQUENCY / 1e6) ** 3)
    figures = figures_of(tmp_path, "lead", capsys)

    # Two zeros bring the phase near +143 deg at the crossing, which is as close
    # to -1 as -143 deg would be.
    crossover = 3e3
    phase = 2 * math.degrees(math.atan(crossover / 1e3)) - 3 * math.degrees(math.atan(crossover / 1e6))
    assert figures["fu_hz"] == pytest.approx(crossover, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(180 - phase, abs=0.3)


@pytest.mark.parametrize("gain", [100, 200])
def test_two_pole(tmp_path, capsys, gain):
    write_probe(tmp_path, "two", FREQUENCY, gain / ((1 + 1j * FREQUENCY / 1e3) * (1 + 1j * FREQUENCY / 200e3)))
    figures = figures_of(tmp_path, "two", capsys)
    crossover, margin = two_pole_answer(gain, 1e3, 200e3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["fu_hz"] == pytest.approx(crossover, rel=0.01)
    assert figures["crossings"] == 1


def test_three_pole_gain_margin(tmp_path, capsys):
    write_probe(tmp_path, "three", FREQUENCY, 4 / (1 + 1j * FREQUENCY / 10e3) ** 3)
    figures = figures_of(tmp_path, "three", capsys)

    # Three equal poles reach -180 deg at sqrt(3) times the pole, where the gain is 1/8.
    assert figures["gm_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    crossover = 10e3 * math.sqrt(4 ** (2 / 3) - 1)
    assert figures["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(crossover / 10e3)), abs=0.3)


def test_positive_feedback_has_no_margin(tmp_path, capsys):
    write_probe(tmp_path, "flipped", FREQUENCY, -75 / (1 + 1j * FREQUENCY / 1e3))
    figures = figures_of(tmp_path, "flipped", capsys)
    crossover = 1e3 * math.sqrt(75 ** 2 - 1)
    assert figures["pm_deg"] == pytest.approx(-math.degrees(math.atan(crossover / 1e3)), abs=0.2)
    assert figures["gm_db"] == pytest.approx(-20 * math.log10(75), abs=0.05)


def test_positive_feedback_crossing_near_dc_phase(tmp_path, capsys):
    write_probe(tmp_path, "near", FREQUENCY, -1.2 * (1 + 1j * FREQUENCY / 1.5e3) / (1 + 1j * FREQUENCY / 1e3))
    figures = figures_of(tmp_path, "near", capsys)
    x = math.sqrt(0.44 / (1 - 1 / 1.5 ** 2 * 1.44))
    margin = -math.degrees(math.atan(x) - math.atan(x / 1.5))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert abs(figures["pm_deg"]) < 20


def coupled_loop(gain, corner, pole_1, pole_2):
    """An AC-coupled loop: one zero at the origin, a corner and two poles."""
    s = 1j * FREQUENCY
    return gain * (s / corner) / (1 + s / corner) / ((1 + s / pole_1) * (1 + s / pole_2))


def test_ac_coupled_loop(tmp_path, capsys):
    gain = coupled_loop(20, 1e4, 2e6, 2e7)
    write_probe(tmp_path, "coupled", FREQUENCY, gain)
    assert loop.main(["coupled", "--dir", str(tmp_path), "--zeros-at-origin", "1"]) == 0
    figures = parse(capsys.readouterr().out)
    fine = np.logspace(0, 9, 200001)
    exact = coupled_loop(20, 1e4, 2e6, 2e7)
    exact = np.interp(fine, FREQUENCY, np.abs(exact))
    crossover = fine[np.nonzero(exact >= 1)[0][-1]]
    s = 1j * crossover
    answer = 180 + math.degrees(np.angle((s / 1e4) / (1 + s / 1e4) / ((1 + s / 2e6) * (1 + s / 2e7))))
    assert figures["pm_deg"] == pytest.approx(answer, abs=1.0)
    assert figures["crossings"] == 2


def test_ac_coupled_loop_with_lead_at_lowest_point(tmp_path, capsys):
    # a small lead at the lowest point must not throw the phase a turn away
    gain = coupled_loop(20, 1e4, 2e6, 2e7) * np.exp(1j * np.radians(1.0) / (1 + FREQUENCY / 10))
    write_probe(tmp_path, "lead", FREQUENCY, gain)
    assert loop.main(["lead", "--dir", str(tmp_path), "--zeros-at-origin", "1"]) == 0
    figures = parse(capsys.readouterr().out)
    assert 30 < figures["pm_deg"] < 90


def test_ac_coupled_loop_inverted(tmp_path, capsys):
    write_probe(tmp_path, "inverted", FREQUENCY, -coupled_loop(20, 1e4, 2e6, 2e7))
    assert loop.main(["inverted", "--dir", str(tmp_path), "--zeros-at-origin", "1"]) == 0
    figures = parse(capsys.readouterr().out)
    assert figures["pm_deg"] < 5


@pytest.mark.parametrize("case, worst", [(ESL_LATE, 2), (ESL_FIRST, 0)], ids=["worst_last", "worst_first"])
def test_esl_three_crossings(tmp_path, capsys, case, worst):
    crossing_hz, crossing_margin = dense_crossings(*case)
    assert crossing_hz.size == 3
    assert np.argmin(crossing_margin) == worst

    write_probe(tmp_path, "esl", FREQUENCY, esl_loop(FREQUENCY, *case)[0])
    figures = figures_of(tmp_path, "esl", capsys)
    assert figures["crossings"] == 3
    assert figures["pm_deg"] == pytest.approx(crossing_margin[worst], abs=0.3)
    assert figures["pm_fu_hz"] == pytest.approx(crossing_hz[worst], rel=0.01)
    assert figures["fu_hz"] == pytest.approx(crossing_hz[0], rel=0.01)


# ----------------------------------------------------------------------------
# Decks run in ngspice
# ----------------------------------------------------------------------------
def test_ngspice_two_pole(tmp_path):
    run_ngspice("two_pole_loop.sp", tmp_path)
    done = run_command("two_pole", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = parse(done.stdout)
    crossover, margin = two_pole_answer(100, 1e3, 200e3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["fu_hz"] == pytest.approx(crossover, rel=0.01)
    assert figures["crossings"] == 1


def test_ngspice_esl(tmp_path):
    run_ngspice("esl_loop.sp", tmp_path)
    done = run_command("esl", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = parse(done.stdout)
    crossing_hz, crossing_margin = dense_crossings(*ESL_LATE)
    assert figures["crossings"] == 3
    assert figures["pm_deg"] == pytest.approx(crossing_margin[2], abs=0.3)
    assert figures["pm_fu_hz"] == pytest.approx(crossing_hz[2], rel=0.01)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def spoil(directory, how):
    path = directory / "bad_v.txt"
    rows = path.read_text().splitlines()
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "columns":
        path.write_text("\n".join(" ".join(row.split()[:4]) for row in rows))
    elif how == "text":
        rows[10] = rows[10].replace(rows[10].split()[1], "nan?", 1)
        path.write_text("\n".join(rows))
    elif how == "order":
        rows[10], rows[11] = rows[11], rows[10]
        path.write_text("\n".join(rows))
    elif how == "grid":
        path.write_text("\n".join(rows[:-1]))
    elif how == "no_crossing":
        write_probe(directory, "bad", FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e3))


@pytest.mark.parametrize("how", ["missing", "empty", "columns", "text", "order", "grid", "no_crossing"])
def test_bad_input_fails(tmp_path, capsys, how):
    write_probe(tmp_path, "bad", FREQUENCY, 75 / (1 + 1j * FREQUENCY / 1e3))
    spoil(tmp_path, how)
    assert loop.main(["bad", "--dir", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "citron.loop:" in captured.err


def test_command_fails_without_files(tmp_path):
    done = run_command("absent", tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout

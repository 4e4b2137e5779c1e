#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  typical performance curves for the datasheet
# ----------------------------------------------------------------------------
"""Run the benches for the datasheet's curves and draw them into doc/.

The PNGs are generated files, committed so that the datasheet can show
them. Every run goes to build/plots/BENCH.CORNER, and every curve is read
from the file that the bench writes with wrdata in its own run folder.
"""
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from citron.loop import ProbeError, loop_gain, margins, phase_from_dc, read_runs  # noqa: E402
from citron.model_bench import STEP_AT  # noqa: E402

CONFIG = "signoff/citron_rail.toml"
BUILD = ROOT / "build" / "plots"
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def simulate(bench, corner, *settings):
    """One signoff sim of BENCH at CORNER, into build/plots/BENCH.CORNER."""
    out = BUILD / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for setting in settings:
        command += ["--at", setting]
    command += ["--samples", "0", "-j", "1", "--out", str(out.relative_to(ROOT))]
    print(" ".join(command), flush=True)

    # Exit status 1 also means a row missed (psr at ss_cold), so a run
    # counts as failed by its own log and files, read below.
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode not in (0, 1):
        raise PlotError(f"{bench} at {corner}: signoff sim exited {result.returncode}")
    return out / "spec" / bench


def run_folder(bench_folder, pattern="*"):
    folders = sorted(path for path in bench_folder.glob(pattern) if path.is_dir())
    if len(folders) != 1:
        raise PlotError(f"{bench_folder}/{pattern}: {len(folders)} run folders, expected one")
    return folders[0]


def finished(folder, figure):
    """The bench prints its figures last, after every check it makes.

    A deck's output is run.log, and a command testbench's command.log.
    """
    for name in ("run.log", "command.log"):
        log = folder / name
        if log.is_file() and any(line.startswith(f"{figure} = ")
                                 for line in log.read_text().splitlines()):
            return folder
    raise PlotError(f"{folder}: run failed, no {figure} in its log")


def columns(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != count:
        raise PlotError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"expected {count} columns")
    return data


def curve(bench, corner, name, figure, count, *settings):
    folder = finished(run_folder(simulate(bench, corner, *settings)), figure)
    return columns(folder / name, count)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def save(figure, name, conditions):
    path = DOC / name
    figure.suptitle(conditions, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = path.stat().st_size
    if size > 80_000:
        raise PlotError(f"{path}: {size} bytes, over 80 kB")
    print(f"wrote {path.relative_to(ROOT)}", flush=True)


def load_step():
    figure, (rise, fall) = plt.subplots(1, 2, figsize=(6, 4), sharey=True)
    for corner in ["tt", "ff_hot"]:
        data = curve("load_step", corner, "load_step.txt", "vout_error_mv", 2, "esr=0")
        time, vout = data[:, 0] * 1e6, data[:, 1]
        edge = time < 100
        rise.plot(time[edge], vout[edge], label=corner)
        fall.plot(time[~edge], vout[~edge], label=corner)
    rise.set_title("0 to 50 mA at 10 us", fontsize=10)
    fall.set_title("50 to 0 mA at 700 us", fontsize=10)
    rise.set_ylabel("VOUT (V)")
    for axes in (rise, fall):
        axes.set_xlabel("Time (us)")
        axes.grid(True, alpha=0.3)
    fall.legend()
    save(figure, "curve_load_step.png",
         "tt and ff_hot, 1 uF, ESR 0, ESL 1 nH, 100 ns edges, core extracted")


def loop():
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    bench_folder = simulate("loop", "tt", "iload=0,0.05", "esr=0")
    for load, label in [("0.0", "0 mA"), ("0.05", "50 mA")]:
        folder = run_folder(bench_folder, f"*_iload_{load}")
        try:
            frequency, run_v, run_i = read_runs(folder, "loop")
            gain = loop_gain(run_v, run_i)
            margin = margins(frequency, gain)["pm_deg"]
        except ProbeError as error:
            raise PlotError(f"{folder}: {error}")
        label = f"{label}, margin {margin:.0f} deg"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        phase.semilogx(frequency, phase_from_dc(gain), label=label)
    magnitude.set_ylabel("Gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize=8)
    save(figure, "curve_loop_gain.png", "tt, 0 and 50 mA, 1 uF, ESR 0, ESL 1 nH, core extracted")


def psr():
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in ["tt", "ss_cold"]:
        data = curve("psr", corner, "psr.txt", "psr_1m_db", 2, "iload=0.05")
        axes.semilogx(data[:, 0], data[:, 1], label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSR (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, "curve_psr.png", "tt and ss_cold, 50 mA, 1 uF, ESR 0, ESL 1 nH, core extracted")


def noise():
    figure, axes = plt.subplots(figsize=(6, 4))
    data = curve("noise", "tt", "noise.txt", "vnoise_uvrms", 2, "iload=0.05")
    axes.loglog(data[:, 0], data[:, 1] * 1e9)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    save(figure, "curve_noise.png", "tt, 50 mA, 1 uF, ESR 0, ESL 1 nH, core extracted")


def startup():
    figure, axes = plt.subplots(figsize=(6, 4))
    folder = finished(run_folder(simulate("startup", "tt")), "settle_us")
    zero = columns(folder / "startup_zero.txt", 4)
    settled = columns(folder / "startup_vref.txt", 4)
    axes.plot(zero[:, 0] * 1e6, zero[:, 1], label="VIN")
    axes.plot(zero[:, 0] * 1e6, zero[:, 3], label="VOUT, every node from 0 V")
    axes.plot(settled[:, 0] * 1e6, settled[:, 3], "--", label="VOUT, reference settled")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, "curve_startup.png",
         "tt, 1.2 kOhm load, 1 uF, ESR 0, ESL 1 nH, VIN ramp 10 us, core extracted")


def load_regulation():
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        data = curve("dc", corner, "dc.txt", "ea_headroom_noload_v", 2)
        axes.plot(data[:, 0] * 1e3, data[:, 1], marker=".", label=corner)
    axes.set_xlabel("Load current (mA)")
    axes.set_ylabel("VOUT (V)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, "curve_load_regulation.png",
         "every corner on its own VIN, DC sweep 0 to 50 mA (no capacitor), core extracted")


def model_step():
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in ["tt", "ff_hot"]:
        folder = finished(run_folder(simulate("model", corner, "esr=0")), "undershoot_error_pct")
        transistor = columns(folder / "step", 2)
        level = np.interp(STEP_AT - 0.1e-6, transistor[:, 0], transistor[:, 1])
        predicted = columns(folder / "model_step", 2)
        line, = axes.plot((transistor[:, 0] - STEP_AT) * 1e6, (transistor[:, 1] - level) * 1e3,
                          label=f"{corner}, transistors")
        axes.plot(predicted[:, 0] * 1e6, predicted[:, 1] * 1e3, "--", color=line.get_color(),
                  label=f"{corner}, model")
    axes.set_xlim(-0.5, 4)
    axes.set_xlabel("Time after the step (us)")
    axes.set_ylabel("VOUT change (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "curve_model_step.png",
         "tt and ff_hot, 0 to 50 mA in 100 ns, 1 uF, ESR 0, ESL 1 nH, core extracted")


def main():
    try:
        for draw in [loop, psr, noise, load_regulation, startup, load_step, model_step]:
            draw()
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# loop.py  loop-gain margins from Tian's two AC runs
# ----------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np


class ProbeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------
def read_probe(path):
    """Frequency, v(x) and i(Vtian) from one wrdata file of the probe."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ProbeError(f"{path}: {error.strerror}")
    if not rows:
        raise ProbeError(f"{path}: empty")
    if any(len(row) != 6 for row in rows):
        raise ProbeError(f"{path}: expected six columns (wrdata of v(x) and i(Vtian))")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ProbeError(f"{path}: entry that is not a number")
    if not np.all(np.isfinite(data)):
        raise ProbeError(f"{path}: entry that is not finite")

    frequency = data[:, 0]
    if not np.array_equal(frequency, data[:, 3]):
        raise ProbeError(f"{path}: the two frequency columns differ")
    if len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ProbeError(f"{path}: frequency must be positive and strictly rising")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def read_runs(directory, name):
    """Frequency and both runs of one probe, checked against each other."""
    frequency, voltage_v, current_v = read_probe(os.path.join(directory, f"{name}_v.txt"))
    frequency_i, voltage_i, current_i = read_probe(os.path.join(directory, f"{name}_i.txt"))
    if frequency.shape != frequency_i.shape or not np.allclose(frequency, frequency_i, rtol=1e-9, atol=0):
        raise ProbeError(f"{name}: the voltage and current runs have different frequency points")
    return frequency, (voltage_v, current_v), (voltage_i, current_i)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
def loop_gain(run_v, run_i):
    """Tian's loop gain, +T at DC for negative feedback."""
    vx1, i1 = run_v
    vx2, i2 = run_i
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -1 / (1 - 1 / (2 * (i1 * vx2 - vx1 * i2) + vx1 + i2))
    if not np.all(np.isfinite(gain)):
        raise ProbeError("the loop gain is not finite at every frequency")
    return gain


def phase_from_dc(gain, zeros_at_origin=0):
    """Phase in degrees, unwrapped from the lowest frequency."""
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # The lowest point is moved into (-270, 90] deg, so a loop inverted at DC
    # counts its inversion as lag and gets a margin near zero or below. Each
    # zero at the origin (an AC-coupled loop) shifts that window by 90 deg.
    top = 90 + 90 * zeros_at_origin
    return phase - 360 * np.ceil((phase[0] - top) / 360)


def level_crossings(values, level):
    """Index before each pass of values through level, and the fraction past it."""
    above = values >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return index, fraction


def interpolate(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
def margins(frequency, gain, zeros_at_origin=0):
    """Least phase margin over every 0 dB crossing, and the gain margin."""
    log_frequency = np.log10(frequency)
    magnitude_db = 20 * np.log10(np.maximum(np.abs(gain), np.finfo(float).tiny))
    phase = phase_from_dc(gain, zeros_at_origin)

    index, fraction = level_crossings(magnitude_db, 0.0)
    if index.size == 0:
        raise ProbeError("the loop gain never crosses 0 dB")
    crossing_hz = 10 ** interpolate(log_frequency, index, fraction)
    crossing_margin = 180 - np.abs(interpolate(phase, index, fraction))
    worst = np.argmin(crossing_margin)

    # Every pass through -180 deg counts, so a conditionally stable loop
    # reports its worst point. A loop already past -180 deg at the lowest
    # frequency counts that point too.
    index, fraction = level_crossings(phase, -180.0)
    below_db = -interpolate(magnitude_db, index, fraction)
    if phase[0] < -180:
        below_db = np.append(below_db, -magnitude_db[0])
    gain_margin = float(np.min(below_db)) if below_db.size else None

    return {
        "pm_deg": float(crossing_margin[worst]),
        "gm_db": gain_margin,
        "fu_hz": float(crossing_hz[0]),
        "pm_fu_hz": float(crossing_hz[worst]),
        "crossings": int(crossing_hz.size),
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def report(result):
    lines = [f"pm_deg = {result['pm_deg']:.3f}"]
    if result["gm_db"] is None:
        lines.append("# no gain margin, the phase never reaches -180 deg")
    else:
        lines.append(f"gm_db = {result['gm_db']:.3f}")
    lines.append(f"fu_hz = {result['fu_hz']:.6g}")
    lines.append(f"pm_fu_hz = {result['pm_fu_hz']:.6g}")
    lines.append(f"crossings = {result['crossings']}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m citron.loop",
        description="Phase and gain margin from the probe files NAME_v.txt and NAME_i.txt.",
    )
    parser.add_argument("name", help="probe name used by wrdata in the deck")
    parser.add_argument(
        "--dir",
        default=os.environ.get("SIGNOFF_DIR", "."),
        help="folder of the probe files (default $SIGNOFF_DIR, else the current one)",
    )
    parser.add_argument(
        "--zeros-at-origin",
        type=int,
        choices=(0, 1),
        default=0,
        help="1 for an AC-coupled loop, whose phase starts near +90 deg",
    )
    arguments = parser.parse_args(argv)

    try:
        frequency, run_v, run_i = read_runs(arguments.dir, arguments.name)
        result = margins(frequency, loop_gain(run_v, run_i), arguments.zeros_at_origin)
    except ProbeError as error:
        print(f"citron.loop: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# application_tables.py  tables of the application and capacitor runs
# ----------------------------------------------------------------------------
"""Gather the figures of make application and make cap-range into tables.

Each run folder holds NAME.log, what one signoff sim printed, NAME.rc, its
exit status, and NAME/, its --out folder. signoff's summary line of each
point (BENCH CORNER NAME=VALUE ...: FIGURE=VALUE, ...) names the point and
says whether it ran. It lists only the first figures of a long run, so the
figures are then taken from the point's own run.log.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
POINT = re.compile(r"^(\w+) (\w+)((?: \w+=[^\s:]+)*): (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")
ECHO = re.compile(r"^(\w+) = (\S+)$")
MORE = re.compile(r" and \d+ more$")


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading the logs
# ----------------------------------------------------------------------------
def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: '{text}' is not finite")
    return value


def read_echoes(path, where):
    figures = {}
    for line in path.read_text().splitlines():
        match = ECHO.match(line)
        if match:
            figures[match.group(1)] = number(match.group(2), where)
    return figures


def parse_log(text, name, bench, spec=None):
    """Points of one log, each (corner, conditions, figures or message).

    spec is the run's spec folder, which holds each point's run.log.
    """
    points = []
    for line in text.splitlines():
        match = POINT.match(line)
        if not match or match.group(1) != bench:
            continue
        corner = match.group(2)
        where = f"{name}: {bench} {corner}{match.group(3)}"
        conditions = {}
        for item in match.group(3).split():
            key, _, value = item.partition("=")
            conditions[key] = number(value, where)
        items = MORE.sub("", match.group(4)).split(", ")
        pairs = [PAIR.match(item) for item in items]
        if not all(pairs):
            points.append((corner, conditions, match.group(4)))
            continue
        figures = {}
        for pair in pairs:
            key, value = pair.groups()
            figures[key] = None if value == "none" else number(value, where)
        if spec is not None:
            point_name = corner + "".join(f"_{item.replace('=', '_')}"
                                          for item in match.group(3).split())
            log = spec / bench / point_name / "run.log"
            if not log.is_file():
                raise RunError(f"{where}: no {log}")
            figures.update(read_echoes(log, where))
        points.append((corner, conditions, figures))
    return points


def read_run(folder, name, bench):
    log = folder / f"{name}.log"
    status = folder / f"{name}.rc"
    if not log.exists() or not status.exists():
        raise RunError(f"{name}: not run (no {log.name} or {status.name})")
    points = parse_log(log.read_text(), name, bench, folder / name / "spec")
    if not points:
        raise RunError(f"{name}: no {bench} point in {log.name}")
    return points


def same(conditions, wanted):
    if set(conditions) != set(wanted):
        return False
    return all(math.isclose(conditions[key], wanted[key], rel_tol=1e-9, abs_tol=1e-15)
               for key in wanted)


def point(points, name, corner, **wanted):
    found = [entry for entry in points if entry[0] == corner and same(entry[1], wanted)]
    if len(found) != 1:
        raise RunError(f"{name}: {len(found)} points at {corner} {wanted}, one expected")
    return found[0][2]


def cell(figures, key, digits, scale=1.0):
    if isinstance(figures, str):
        return "failed"
    if key not in figures:
        raise RunError(f"figure {key} missing from a finished point")
    value = figures[key]
    if value is None:
        return "none"
    return f"{value * scale:.{digits}f}"


# ----------------------------------------------------------------------------
# Writing tables
# ----------------------------------------------------------------------------
def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {entry}" for entry in cells[1:]]
    return lines + [""]


def dropout_table(folder):
    points = read_run(folder, "dropout", "dropout")
    rows = []
    for corner in CORNERS:
        figures = point(points, "dropout", corner, iload=0.05)
        rows.append([corner, cell(figures, "vin_ref_v", 3), cell(figures, "vout_ref_v", 4),
                     cell(figures, "vin_1pct_v", 3), cell(figures, "dropout_1pct_mv", 0),
                     cell(figures, "vin_3pct_v", 3), cell(figures, "dropout_3pct_mv", 0)])
    return list_table("Dropout at 50 mA",
                      ["Corner", "VIN (V)", "VOUT (V)", "VIN at -1 % (V)", "Dropout at -1 % (mV)",
                       "VIN at -3 % (V)", "Dropout at -3 % (mV)"], rows)


def line_table(folder):
    points = read_run(folder, "line_transient", "line_transient")
    rows = []
    for corner in CORNERS:
        for load in (0.0, 0.05):
            figures = point(points, "line_transient", corner, iload=load)
            rows.append([corner, f"{load * 1e3:g}", cell(figures, "rise_mv", 2),
                         cell(figures, "fall_mv", 2), cell(figures, "line_reg_mv", 2)])
    return list_table("Line transient, VIN 1.62 to 1.98 V and back in 1 us",
                      ["Corner", "Load (mA)", "Rise (mV)", "Fall (mV)", "Settled change (mV)"], rows)


def startup_table(folder):
    points = read_run(folder, "startup_app", "startup_app")
    rows = []
    for corner in CORNERS:
        for load in (24.0, 1200.0):
            for delay in (0.0, 60e-6):
                figures = point(points, "startup_app", corner,
                                startup_load=load, source_delay=delay)
                early = cell(figures, "early_peak_v", 3) if delay else "-"
                rows.append([corner, f"{load:g}", "with VIN" if not delay else "50 us after VIN",
                             cell(figures, "settle_us", 1), cell(figures, "peak_v", 3), early])
    return list_table("Start-up",
                      ["Corner", "Load (Ohm)", "Reference and bias", "Settle (us)", "Peak (V)",
                       "Peak before them (V)"], rows)


def startup_en_table(folder):
    points = read_run(folder, "startup_en_late", "startup_app")
    rows = []
    for corner in CORNERS:
        for load in (24.0, 1200.0):
            figures = point(points, "startup_en_late", corner, startup_load=load,
                            source_delay=60e-6, en_follows=1.0)
            rows.append([corner, f"{load:g}", cell(figures, "early_peak_v", 3),
                         cell(figures, "settle_us", 1), cell(figures, "peak_v", 3)])
    return list_table("Start-up with the reference and bias 50 us after VIN, en held low until 5 us after them",
                      ["Corner", "Load (Ohm)", "Peak before them (V)", "Settle (us)", "Peak (V)"], rows)


def enable_input_table(folder):
    points = read_run(folder, "enable_input", "enable_input")
    rows = []
    for corner in CORNERS:
        figures = point(points, "enable_input", corner)
        rows.append([corner, cell(figures, "en_rising_v", 3), cell(figures, "en_falling_v", 3),
                     cell(figures, "en_rising_ratio", 3), cell(figures, "en_falling_ratio", 3),
                     cell(figures, "en_hysteresis_mv", 0)])
    return list_table("Thresholds of the en input",
                      ["Corner", "Rising (V)", "Falling (V)", "Rising / VIN", "Falling / VIN",
                       "Hysteresis (mV)"], rows)


def ibias_table(folder):
    currents = (1.6e-6, 2e-6, 2.4e-6)
    sources = [
        ("ibias_dc", "dc", {}, "vout_max_v", 4, "Output, no load (V)"),
        ("ibias_dc", "dc", {}, "vout_min_v", 4, "Output, 50 mA (V)"),
        ("ibias_load_step", "load_step", {"esr": 0.0}, "undershoot_mv", 1, "Undershoot, ESR 0 (mV)"),
        ("ibias_load_step", "load_step", {"esr": 0.0}, "overshoot_mv", 1, "Overshoot, ESR 0 (mV)"),
        ("ibias_loop", "loop", {"iload": 0.05, "esr": 0.0, "vdd": 1.8}, "pm_deg", 1,
         "Phase margin, 50 mA, ESR 0 (deg)"),
        ("ibias_psr", "psr", {"iload": 0.05}, "psr_db", 1, "Supply rejection, 10 kHz, 50 mA (dB)"),
        ("ibias_iq", "iq", {"iload": 0.0}, "iq_ua", 1, "Quiescent current, no load (uA)"),
        ("ibias_iq", "iq", {"iload": 0.05}, "iq_ua", 1, "Quiescent current, 50 mA (uA)"),
    ]
    runs = {}
    rows = []
    for name, bench, conditions, key, digits, title in sources:
        if name not in runs:
            runs[name] = read_run(folder, name, bench)
        rows.append([title] + [cell(point(runs[name], name, "tt", ibias_current=current, **conditions),
                                    key, digits) for current in currents])
    return list_table("Bias current at tt",
                      ["Figure"] + [f"{current * 1e6:.1f} uA" for current in currents], rows)


def reference_table(folder):
    resistances = (1e3, 1e4, 1e5)
    static = read_run(folder, "reference_dc", "dc")
    startup = read_run(folder, "reference_startup", "startup_app")
    rows = []
    for key, digits, title in (("vout_max_v", 4, "Output, no load (V)"),
                               ("vout_min_v", 4, "Output, 50 mA (V)")):
        rows.append([title] + [cell(point(static, "reference_dc", "tt", vref_resistance=value), key, digits)
                               for value in resistances])
    for key, digits, title in (("settle_us", 1, "Start-up settle, 1.2 kOhm (us)"),
                               ("peak_v", 3, "Start-up peak, 1.2 kOhm (V)")):
        rows.append([title] + [cell(point(startup, "reference_startup", "tt", startup_load=1200.0,
                                          vref_resistance=value), key, digits)
                               for value in resistances])
    return list_table("Reference source resistance at tt",
                      ["Figure"] + [f"{value / 1e3:g} kOhm" for value in resistances], rows)


def iq_table(folder):
    corners = read_run(folder, "iq_corners", "iq")
    temperatures = read_run(folder, "iq_temperature", "iq")
    clamp_temperatures = read_run(folder, "clamp_temperature", "clamp")
    cases = [(corner, {}, corners, f"clamp_{corner}", {}) for corner in CORNERS]
    cases[1:1] = [("tt", {"temp": value}, temperatures, "clamp_temperature", {"temp": value})
                  for value in (-40.0, 85.0)]
    rows = []
    for corner, extra, iq_points, clamp_name, clamp_extra in cases:
        if clamp_name == "clamp_temperature":
            clamp_points = clamp_temperatures
        else:
            clamp_points = read_run(folder, clamp_name, "clamp")
        vdd = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_cold": 1.98, "ff_hot": 1.98}[corner]
        clamp = point(clamp_points, clamp_name, corner, loads=1.0, vdd=vdd, **clamp_extra)
        idle = point(iq_points, "iq", corner, iload=0.0, **extra)
        full = point(iq_points, "iq", corner, iload=0.05, **extra)
        label = corner if not extra else f"tt, {extra['temp']:g} C"
        rows.append([label, cell(idle, "iq_ua", 1), cell(full, "iq_ua", 1),
                     cell(clamp, "sink_0ma_ua", 2), cell(clamp, "pullup_0ma_ua", 2),
                     cell(clamp, "shunt_0ma_ua", 1), cell(clamp, "shunt_50ma_ua", 2)])
    return list_table("Quiescent current and the ceiling clamp's share",
                      ["Corner", "Iq, no load (uA)", "Iq, 50 mA (uA)", "Clamp sink (uA)",
                       "Clamp pull-up, no load (uA)", "Clamp shunt, no load (uA)",
                       "Clamp shunt, 50 mA (uA)"], rows)


def application(folder):
    lines = []
    for build in (dropout_table, line_table, startup_table, startup_en_table, enable_input_table,
                  ibias_table, reference_table, iq_table):
        lines += build(folder)
    (folder / "tables.rst").write_text("\n".join(lines))


# ----------------------------------------------------------------------------
# Capacitor range
# ----------------------------------------------------------------------------
CAP_FIELDS = ["corner", "iload", "cout", "esr", "esl", "pm_deg", "fu_hz", "gm_db"]


def cap_range(folder, limit=45.0):
    records = []
    for name in ("loop_ff_cold", "loop_ss_hot"):
        for corner, conditions, figures in read_run(folder, name, "loop"):
            if isinstance(figures, str):
                raise RunError(f"{name}: {corner} {conditions} failed: {figures}")
            records.append({"corner": corner, **{key: conditions[key] for key in CAP_FIELDS[1:5]},
                            **{key: figures.get(key) for key in CAP_FIELDS[5:]}})
    if any(entry["pm_deg"] is None for entry in records):
        raise RunError("a loop point has no phase margin")
    with open(folder / "cap_range.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CAP_FIELDS)
        writer.writeheader()
        writer.writerows(records)

    capacitors = sorted({entry["cout"] for entry in records})
    resistances = sorted({entry["esr"] for entry in records})
    inductances = sorted({entry["esl"] for entry in records})
    expected = 2 * 3 * len(capacitors) * len(resistances) * len(inductances)
    if len(records) != expected:
        raise RunError(f"{len(records)} loop points, {expected} expected")
    rows = []
    for capacitor in capacitors:
        for resistance in resistances:
            row = [f"{capacitor * 1e6:g}", f"{resistance * 1e3:g}"]
            for inductance in inductances:
                group = [entry for entry in records if entry["cout"] == capacitor
                         and entry["esr"] == resistance and entry["esl"] == inductance]
                worst = min(group, key=lambda entry: entry["pm_deg"])
                mark = "" if worst["pm_deg"] >= limit else " (under 45)"
                row.append(f"{worst['pm_deg']:.1f}, {worst['corner']} "
                           f"{worst['iload'] * 1e3:g} mA{mark}")
            rows.append(row)
    lines = list_table("Least phase margin (deg) over ff_cold and ss_hot at 0, 1 and 50 mA",
                       ["C (uF)", "ESR (mOhm)"] + [f"ESL {value * 1e9:g} nH" for value in inductances],
                       rows)
    (folder / "cap_range.rst").write_text("\n".join(lines))
    low = [entry for entry in records if entry["pm_deg"] < limit]
    print(f"{len(records)} loop points, {len(low)} under {limit:g} deg")
    for entry in sorted(low, key=lambda entry: entry["pm_deg"]):
        print("  " + ", ".join(f"{key}={entry[key]}" for key in CAP_FIELDS))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=["application", "cap-range"])
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    try:
        if args.kind == "application":
            application(args.folder)
        else:
            cap_range(args.folder)
    except RunError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()

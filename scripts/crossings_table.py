#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings_table.py  tables of the crossings run
# ----------------------------------------------------------------------------
"""Write the tables of the crossings run into doc/crossings.rst.

Each run folder holds BENCH.CORNER.log (what signoff sim printed) and
BENCH.CORNER.rc (its exit status). Row verdicts are copied from signoff's
own lines, never worked out here.
"""

import re
import sys
from pathlib import Path

CORNERS = ["ss_cold_high_vin", "ff_hot_low_vin", "ss_cold_low_rc",
           "ss_hot_low_rc", "ff_cold_high_rc", "ff_hot_high_rc"]

# bench, its title in the document, the figures shown
BENCHES = [
    ("error_amp", "Error amplifier (error_amp)",
     ["gain_db", "f2_hz", "out_low_v", "out_high_v", "tail_headroom_v", "iamp_ua"]),
    ("bias_mirrors", "Bias mirrors (bias_mirrors)",
     ["ibp_ua", "ibn_ua", "itail_ua", "px1_vsd", "ibn_line_pct"]),
    ("lte_loop", "LTE buffer, own loop at no load (lte_loop)",
     ["pm_deg", "pm_fu_hz", "crossings", "gate_v", "ea_v", "n2_v"]),
    ("zout", "LTE buffer output impedance (zout)",
     ["zout_ratio", "zout_lte_ohm", "zout_sf_ohm", "i_lte_ua", "i_sf_ua"]),
    ("dc", "Regulator, load sweep of the mean circuit (dc)",
     ["vout_min_v", "vout_max_v", "gate_v", "ea_v", "tail_vsd_v"]),
    ("startup", "Regulator, start-up from both initial states (startup)",
     ["peak_v", "settle_us"]),
]

BEGIN = ".. crossings tables begin"
END = ".. crossings tables end"
ROW = re.compile(r"^row (\w+), (.+?): (.*)$")


def read_run(folder, bench, corner):
    log = folder / f"{bench}.{corner}.log"
    status = folder / f"{bench}.{corner}.rc"
    if not log.exists() or not status.exists():
        return None, {}, [], "not run"
    text = log.read_text().splitlines()
    figures = {}
    prefix = f"{bench} {corner}"
    for line in text:
        if line.startswith(prefix) and ": " in line:
            for pair in line.split(": ", 1)[1].split(", "):
                name, _, value = pair.partition("=")
                low, _, high = value.partition("..")
                figures[name] = low if high in ("", low) else value
    rows = []
    for line in text:
        match = ROW.match(line)
        if match:
            rows.append(f"{match.group(1)} {match.group(2).split(' on ')[0]}")
    code = int(status.read_text().strip() or 1)
    missed = any(" missed" in row for row in rows)
    if figures and code == 0:
        return code, figures, rows, "ran"
    if figures and missed:
        return code, figures, rows, "ran, row missed"
    tail = [line for line in text if line.strip()][-1:] or ["no output"]
    return code, figures, rows, f"failed (exit {code}): {tail[0][:90]}"


def table(folder, bench, title, names):
    header = ["Corner"] + names + ["Rows", "Run"]
    body = []
    for corner in CORNERS:
        _, figures, rows, state = read_run(folder, bench, corner)
        body.append([corner] + [figures.get(name, "none") for name in names]
                    + ["; ".join(rows) or "no row", state])
    widths = [max(len(cell) for cell in column) for column in zip(header, *body)]
    rule = " ".join("=" * width for width in widths)
    lines = [f"The figures of ``{bench}`` at each crossing are listed below.", "",
             f".. table:: {title}", ""]
    for index, cells in enumerate([header] + body):
        if index < 2:
            lines.append("   " + rule)
        lines.append("   " + " ".join(cell.ljust(width)
                                      for cell, width in zip(cells, widths)).rstrip())
    lines.append("   " + rule)
    return lines


def main(folder, document):
    if not any(folder.glob("*.rc")):
        sys.exit(f"error: no crossings runs in {folder}")
    lines = []
    for bench, title, names in BENCHES:
        lines += table(folder, bench, title, names) + [""]
    text = document.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"error: {document} has no crossings table markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    document.write_text(head + BEGIN + "\n\n" + "\n".join(lines) + "\n" + END + tail)


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch_groups.py  output spread of each device mismatch group
# ----------------------------------------------------------------------------
"""Draw mismatch on one device group at a time and report the output sigma.

Every kit device outside the drawn group gets mult=1e12 in a copy of the
cells under build/mismatch. The kit divides each mismatch term by
sqrt(l*w*mult) and uses mult nowhere else in the devices placed here, so
those devices stay at their mean while the random draws of the others are
unchanged. An instance override of mismatch_factor is dropped silently by
ngspice, because the kit subcircuits do not declare it.

With --extracted the drawn cells are taken from their sign-off extraction,
where every finger is a device of its own under a new name. Each extracted
device is given the group of the schematic instance with the same model and
nets (gate, and drain and source in either order); dummies match none and
stay frozen outside the whole-circuit run.
"""
import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CELLS = ["bias_mirrors", "error_amp", "lte_buffer", "pass_device", "divider", "soft_start"]
DRAWN = ["bias_mirrors", "error_amp", "lte_buffer"]
FREEZE = "mult=1e12"
FIGURES = ["vout_min_v", "vout_max_v"]

# drawn groups: title, then cell and instance-name pattern
GROUPS = {
    "pair":    ("Input pair M1, M2",             {"error_amp": r"XM[12][A-Z]?$"}),
    "fold":    ("Fold mirror M8, M9",            {"error_amp": r"XM[89][A-Z]?$"}),
    "nmos":    ("NMOS mirrors M3, M4, M6, M7",   {"error_amp": r"XM[3467][A-Z]$"}),
    "tail":    ("Tail M5",                       {"error_amp": r"XM5[A-Z]$"}),
    "bias":    ("Bias mirrors",                  {"bias_mirrors": r"X.*"}),
    "lte":     ("LTE buffer M11 to M15",         {"lte_buffer": r"XM1[1-5]$"}),
    "divider": ("Divider resistors",             {"divider": r"XR.*"}),
}
REST = ("Other devices", None)
ALL = ("All devices", {})


class MismatchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist copies
# ----------------------------------------------------------------------------
def kit_instances(text):
    """Names of the kit subcircuit instances in a cell, in order."""
    if not re.search(r"^\.subckt\s", text, re.M | re.I) or \
            not re.search(r"^\.ends\b", text, re.M | re.I):
        raise MismatchError("no .subckt ... .ends block")
    names = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "xX" and \
                any(token.startswith("sky130_fd_pr__") for token in tokens):
            names.append(tokens[0])
    return names


def device_key(tokens):
    """Model and nets of a kit instance, drain and source unordered."""
    models = [index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
    if not models:
        raise MismatchError(f"no kit model in {' '.join(tokens)}")
    model = tokens[models[0]]
    nets = tokens[1:models[0]]
    if "fet" in model:
        if len(nets) != 4:
            raise MismatchError(f"{tokens[0]}: a MOSFET needs four nets")
        return model, nets[1], frozenset((nets[0], nets[2]))
    if len(nets) < 2:
        raise MismatchError(f"{tokens[0]}: fewer than two nets")
    return model, frozenset(nets[:2])


def instance_lines(text):
    return [line.split() for line in text.splitlines()
            if line.split() and line.split()[0] in set(kit_instances(text))]


def schematic_names(schematic, extracted):
    """The schematic instances that each extracted device may stand for.

    A device whose nets match none (a resistor strip between unnamed nets, a
    dummy) may stand for any instance of its model in the cell, so it joins a
    group only where every such instance is in it."""
    by_key, by_model = {}, {}
    for tokens in instance_lines(schematic):
        key = device_key(tokens)
        by_key.setdefault(key, []).append(tokens[0])
        by_model.setdefault(key[0], []).append(tokens[0])
    names = {}
    for tokens in instance_lines(extracted):
        key = device_key(tokens)
        names[tokens[0]] = tuple(by_key.get(key) or by_model.get(key[0], ()))
    return names


def drawn_set(cells, group, aliases=None):
    """Instances drawn in a group, as (cell, name) pairs."""
    aliases = aliases or {}
    every = {(cell, name) for cell, text in cells.items() for name in kit_instances(text)}
    if group == "all":
        return every
    if group == "rest":
        taken = set()
        for other in GROUPS:
            taken |= drawn_set(cells, other, aliases)
        return every - taken
    if group not in GROUPS:
        raise MismatchError(f"unknown group {group}")
    drawn = set()
    for cell, pattern in GROUPS[group][1].items():
        if cell not in cells:
            raise MismatchError(f"group {group}: cell {cell} not read")
        alias = aliases.get(cell, {})
        found = {(cell, name) for name in kit_instances(cells[cell])
                 if alias.get(name, (name,))
                 and all(re.match(pattern, schematic) for schematic in alias.get(name, (name,)))}
        if not found:
            raise MismatchError(f"group {group}: no instance of {cell} matches {pattern}")
        drawn |= found
    return drawn


def freeze(text, cell, drawn):
    """The cell with mult=1e12 on every kit instance not drawn."""
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0] in kit_instances(text) and (cell, tokens[0]) not in drawn:
            if re.search(r"\bmult\s*=", line, re.I):
                raise MismatchError(f"{cell} {tokens[0]} already sets mult")
            line = f"{line} {FREEZE}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_cells(folder, extracted=None):
    """Cell texts, with the drawn cells from an extraction folder if given,
    and for those the schematic name of each extracted device."""
    cells, aliases = {}, {}
    for cell in CELLS:
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise MismatchError(f"missing cell {path}")
        cells[cell] = path.read_text()
        kit_instances(cells[cell])
        if extracted and cell in DRAWN:
            layout = Path(extracted) / f"{cell}.spice"
            if not layout.is_file():
                raise MismatchError(f"missing extracted cell {layout}")
            aliases[cell] = schematic_names(cells[cell], layout.read_text())
            if not any(aliases[cell].values()):
                raise MismatchError(f"{layout}: no device matches the schematic")
            cells[cell] = layout.read_text()
    return cells, aliases


def config_text(group, extracted=False):
    cells = ", ".join(f'"{cell}"' for cell in CELLS)
    drawn = "".join(f'''
[[cell]]
name      = "{cell}"
layout    = "build/gds/{cell}.gds"
extracted = "build/mismatch/{group}/{cell}.spice"
''' for cell in DRAWN) if extracted else ""
    return f'''# ----------------------------------------------------------------------------
# {group}.toml  mismatch drawn on group {group} alone
# ----------------------------------------------------------------------------
# Written by scripts/mismatch_groups.py.
include = "signoff/citron_rail.limits.toml"

[library]
cells     = [{cells}]
schematic = "build/mismatch/{group}/{{cell}}.spice"
bench     = "dc"
reason    = "mismatch of one device group; copies of the cells"
{drawn}
[[bench]]
name = "dc"
deck = "benches/dc.sp"

[spice]
include = ["benches/defaults.spice"]
'''


def write_group(cells, group, build, aliases=None):
    drawn = drawn_set(cells, group, aliases)
    folder = build / group
    folder.mkdir(parents=True, exist_ok=True)
    for cell, text in cells.items():
        (folder / f"{cell}.spice").write_text(freeze(text, cell, drawn))
    config = build / f"{group}.toml"
    config.write_text(config_text(group, bool(aliases)))
    return config, len(drawn)


# ----------------------------------------------------------------------------
# Freeze check
# ----------------------------------------------------------------------------
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
          "continuous/models_fet.spice", "continuous/models_bjt.spice",
          "continuous/models_diodes.spice", "continuous/models_resistors.spice",
          "continuous/models_capacitors.spice", "corners/tt.spice",
          "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
          "rescap/res_typical__cap_typical__lin.spice"]

PROBES = {
    "pfet": "XP{tag} dp{tag} g s s sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 "
            "ad=2.32 as=2.32 pd=16.58 ps=16.58",
    "nfet": "XN{tag} dn{tag} gn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 "
            "ad=0.87 as=0.87 pd=6.58 ps=6.58",
    "res":  "XR{tag} r{tag} 0 0 sky130_fd_pr__res_high_po w=0.35 l=90",
}


def freeze_deck(seed, pdk):
    combined = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    lines = ["freeze check of the kit mismatch terms",
             ".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {combined / model}" for model in MODELS]
    lines.append(f".option seed={seed}")
    for tag, suffix in (("d", ""), ("f", f" {FREEZE}")):
        for template in PROBES.values():
            lines.append(template.format(tag=tag) + suffix)
        lines += [f"Vp{tag} dp{tag} 0 0", f"Vn{tag} dn{tag} 0 1.8", f"Ir{tag} 0 r{tag} 1u"]
    lines += ["Vs s 0 1.8", "Vg g 0 1.0", "Vgn gn 0 0.8", ".control", "set num_threads=1", "op"]
    for tag in "df":
        lines.append(f'echo "pfet_{tag} = $&i(vp{tag})"')
        lines.append(f'echo "nfet_{tag} = $&i(vn{tag})"')
        lines.append(f'echo "res_{tag} = $&v(r{tag})"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_freeze(folder, pdk, seeds=(1, 2, 3)):
    """Drawn probes must change from seed to seed, frozen ones never."""
    folder.mkdir(parents=True, exist_ok=True)
    readings = []
    for seed in seeds:
        deck = folder / f"seed_{seed}.sp"
        deck.write_text(freeze_deck(seed, pdk))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True)
        found = dict(re.findall(r"^(\w+_[df]) = (\S+)", result.stdout, re.M))
        if result.returncode != 0 or len(found) != 2 * len(PROBES):
            raise MismatchError(f"freeze check at seed {seed} did not run")
        readings.append({name: float(value) for name, value in found.items()})
    for probe in PROBES:
        drawn = {reading[f"{probe}_d"] for reading in readings}
        frozen = {reading[f"{probe}_f"] for reading in readings}
        if len(drawn) != len(seeds):
            raise MismatchError(f"drawn {probe} does not vary")
        if len(frozen) != 1:
            raise MismatchError(f"frozen {probe} still varies")
    return readings


# ----------------------------------------------------------------------------
# Runs and figures
# ----------------------------------------------------------------------------
def read_samples(spec, vdd, samples):
    """Figures of every sample of the dc bench at tt and one supply."""
    values = {figure: [] for figure in FIGURES}
    for sample in range(1, samples + 1):
        log = Path(spec) / "dc" / f"tt_vdd_{vdd}_sample_{sample}" / "run.log"
        if not log.is_file():
            raise MismatchError(f"missing run {log}")
        text = log.read_text()
        for figure in FIGURES:
            match = re.search(rf"^{figure} = (\S+)", text, re.M)
            if not match:
                raise MismatchError(f"{log}: no {figure}")
            try:
                values[figure].append(float(match.group(1)))
            except ValueError:
                raise MismatchError(f"{log}: {figure} is not a number") from None
    return values


def sigma(values):
    if len(values) < 2:
        raise MismatchError("fewer than two samples")
    return statistics.stdev(values)


def simulate(config, out, vdds, samples, jobs):
    command = ["signoff", "sim", str(config), "dc", "--corner", "tt",
               "--at", "vdd=" + ",".join(vdds), "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode not in (0, 1):
        raise MismatchError(f"signoff sim exited {result.returncode}")
    return " ".join(command)


def rst_table(rows, vdds):
    head = ["Group", "Devices"] + [f"{figure[5:8]}, {vdd} V (mV)"
                                   for vdd in vdds for figure in FIGURES]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [head] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def update_doc(doc, table):
    begin, end = ".. mismatch table begins", ".. mismatch table ends"
    text = Path(doc).read_text()
    if begin not in text or end not in text:
        raise MismatchError(f"{doc}: table markers missing")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    Path(doc).write_text(f"{head}{begin}\n\n{table}\n{end}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--groups", default=",".join(list(GROUPS) + ["rest", "all"]))
    parser.add_argument("--vdd", default="1.62,1.98")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--normal", action="store_true",
                        help="also run signoff/citron_rail.toml itself")
    parser.add_argument("--doc", help="write the table into this document")
    parser.add_argument("--extracted",
                        help="folder of the drawn cells' sign-off extraction (signoff extract)")
    args = parser.parse_args(argv)

    build = ROOT / "build" / "mismatch"
    vdds = args.vdd.split(",")
    groups = args.groups.split(",")
    try:
        readings = check_freeze(build / "freeze", os.environ.get("PDK_ROOT", "/opt/pdk"))
        print("freeze check: " + ", ".join(
            f"{name} {min(r[name] for r in readings):.4g}..{max(r[name] for r in readings):.4g}"
            for name in sorted(readings[0])), flush=True)
        cells, aliases = read_cells(ROOT / "cells", args.extracted)
        rows = []
        variances = {(vdd, figure): 0.0 for vdd in vdds for figure in FIGURES}
        runs = []
        for group in groups:
            title = GROUPS[group][0] if group in GROUPS else {"rest": REST, "all": ALL}.get(
                group, (None,))[0]
            if title is None:
                raise MismatchError(f"unknown group {group}")
            config, count = write_group(cells, group, build, aliases)
            out = ROOT / "build" / "signoff" / f"mismatch_{group}"
            runs.append(simulate(config.relative_to(ROOT), out.relative_to(ROOT),
                                 vdds, args.samples, args.jobs))
            row = [title, str(count)]
            for vdd in vdds:
                values = read_samples(out / "spec", vdd, args.samples)
                row += [f"{sigma(values[figure]) * 1e3:.2f}" for figure in FIGURES]
                if group != "all":
                    for figure in FIGURES:
                        variances[vdd, figure] += sigma(values[figure]) ** 2
            rows.append(row)
        if len([group for group in groups if group != "all"]) > 1:
            rows.append(["Root sum of squares", ""] + [
                f"{math.sqrt(variances[vdd, figure]) * 1e3:.2f}"
                for vdd in vdds for figure in FIGURES])
        if args.normal:
            out = ROOT / "build" / "signoff" / "mismatch_normal"
            runs.append(simulate("signoff/citron_rail.toml", out.relative_to(ROOT),
                                 vdds, args.samples, args.jobs))
            row = ["Sign-off configuration", ""]
            for vdd in vdds:
                values = read_samples(out / "spec", vdd, args.samples)
                row += [f"{sigma(values[figure]) * 1e3:.2f}" for figure in FIGURES]
            rows.append(row)
    except MismatchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    table = rst_table(rows, vdds)
    print(table)
    print("\n".join(runs))
    if args.doc:
        try:
            update_doc(args.doc, table)
        except MismatchError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

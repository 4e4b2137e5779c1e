#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plain_mim.py  extracted netlist without the MIM plate-to-plate double count
# ----------------------------------------------------------------------------
"""Take Magic's metal 4 to metal 3 capacitance inside each MIM out of a netlist."""

import re
import sys
from pathlib import Path

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Lone 15.7 um unit extracted by Magic (make mim-unit): c0 to c1 beside the
# device, the same with the capm plate left out of the drawing.
UNIT_UM         = 15.7
UNIT_PLATE_FF   = 22.4475
PLATE_F_PER_UM2 = UNIT_PLATE_FF * 1e-15 / UNIT_UM**2

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                    re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(fields):
    return {key.lower(): val for key, _, val in
            (field.partition("=") for field in fields if "=" in field)}


# ----------------------------------------------------------------------------
# Plate-to-plate amount per pair of nets
# ----------------------------------------------------------------------------
def mim_pairs(lines):
    pairs = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0].upper() != "X":
            continue
        names = [field for field in fields if "=" not in field]
        if names[-1] != MIM_MODEL:
            continue
        if len(names) != 4:
            raise NetlistError(f"MIM with other than two terminals: {line}")
        params = parameters(fields)
        try:
            area = value(params["w"]) * value(params["l"])
        except KeyError:
            raise NetlistError(f"MIM without w and l: {line}") from None
        units = value(params.get("m", "1")) * value(params.get("mult", "1"))
        pair = frozenset(names[1:3])
        if len(pair) != 2:
            raise NetlistError(f"MIM with both plates on one net: {line}")
        pairs[pair] = pairs.get(pair, 0.0) + PLATE_F_PER_UM2 * area * units
    return pairs


# ----------------------------------------------------------------------------
# Netlist rewrite
# ----------------------------------------------------------------------------
def plain(text):
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line")

    pairs = mim_pairs(lines)
    found = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0][0].upper() != "C":
            continue
        if len(fields) < 4:
            raise NetlistError(f"capacitor without a value: {line}")
        pair = frozenset(fields[1:3])
        if pair not in pairs:
            continue
        if pair in found:
            raise NetlistError(f"two capacitors between {' and '.join(sorted(pair))}")
        found[pair] = index

    for pair, amount in pairs.items():
        nets = " and ".join(sorted(pair))
        if pair not in found:
            raise NetlistError(f"MIM between {nets} with no capacitor beside it")
        index = found[pair]
        fields = lines[index].split()
        rest = value(fields[3]) - amount
        if rest < 0:
            raise NetlistError(f"{fields[0]} between {nets} would be {rest:.4g} F")
        lines[index] = " ".join(fields[:3] + [f"{rest:.6g}"] + fields[4:])

    header = f"* MIM plate-to-plate capacitance taken out, {UNIT_PLATE_FF} fF per {UNIT_UM} um unit"
    return "\n".join([header] + lines) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plain_mim.py EXTRACTED PLAIN")
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = source.read_text()
    except OSError as error:
        sys.exit(f"plain_mim: cannot read {source}: {error.strerror}")
    try:
        result = plain(text)
    except NetlistError as error:
        sys.exit(f"plain_mim: {source}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(result)


if __name__ == "__main__":
    main(sys.argv)

# ----------------------------------------------------------------------------
# test_bench_enable.py  every testbench of the regulator drives en
# ----------------------------------------------------------------------------
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = ROOT / "benches" / "supply.spice"


def element_nodes(text):
    """Nodes named on element lines, the instance of citron_ldo left out."""
    nodes = set()
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.+" or fields[-1] == "citron_ldo":
            continue
        nodes.update(fields[1:3])
    return nodes


def enable_nets(text):
    """The net on the en port of each citron_ldo instance."""
    nets = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[-1] == "citron_ldo" and fields[0][0] in "xX":
            assert len(fields) == 9, f"citron_ldo takes seven ports: {line}"
            nets.append(fields[6])
    return nets


def undriven(text, supply_text):
    nodes = element_nodes(text)
    if "benches/supply.spice" in text:
        nodes |= element_nodes(supply_text)
    return [net for net in enable_nets(text) if net not in nodes]


def test_every_bench_drives_en():
    supply = SUPPLY.read_text()
    decks = sorted((ROOT / "benches").rglob("*.sp"))
    checked = 0
    for deck in decks:
        text = deck.read_text()
        if enable_nets(text):
            checked += 1
            assert not undriven(text, supply), f"{deck.name} leaves en floating"
    assert checked >= 10


def test_floating_en_is_caught():
    deck = "Vsupply vin 0 1.8\nXreg vin vout vout vref ibias en vss citron_ldo\n"
    assert undriven(deck, "") == ["en"]


def test_supply_include_drives_en():
    deck = ".include $ROOT/benches/supply.spice\nXreg vin vout vout vref ibias en vss citron_ldo\n"
    assert undriven(deck, "Ren vin en 1k\n") == []

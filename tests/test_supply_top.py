"""The supply testbench's top level must match kakrel_analog apart from its supply pins."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def instances(path):
    lines = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            lines[fields[0].lower()] = fields[1:]
    return lines


def test_same_blocks_and_nets_except_supplies():
    chip = instances(ROOT / "cells" / "kakrel_analog.spice")
    split = instances(ROOT / "benches" / "supply_top.inc")
    assert sorted(chip) == sorted(split)
    for name, nodes in chip.items():
        assert nodes[0] == "vdd", name
        assert split[name][0].startswith("vdd_"), name
        assert split[name][1:] == nodes[1:], name


def test_every_block_has_its_own_supply():
    split = instances(ROOT / "benches" / "supply_top.inc")
    supplies = [nodes[0] for nodes in split.values()]
    assert len(set(supplies)) == len(supplies)

#!/usr/bin/env python3
"""Fold Magic's finger devices back into the schematic's units.

Magic extracts every gate finger of a drawn MOS as a device of its own, so the
switch pair's 68 units come out as 3400 devices and a transient of the whole
PA runs some 60 times slower. The fingers that share a model, a length and
their nets are the schematic's parallel units, so they are written back as
those units, each with its share of the fingers' junction areas and
perimeters. Every other element (capacitors, resistors, cmims) is kept as
Magic wrote it.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AREAS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class FoldError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise FoldError(f"not a number: {text!r}")
    try:
        return float(match.group(1)) * SCALE[match.group(2)]
    except ValueError:
        raise FoldError(f"not a number: {text!r}") from None


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise FoldError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subckt(path, cell):
    """Header, MOS devices and other lines of one subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise FoldError(f"{path}: no such file")
    header, devices, others, inside = None, [], [], False
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            header, inside = line, True
        elif words[0].lower() == ".ends" and inside:
            return header, devices, others
        elif inside:
            plain = [w for w in words if "=" not in w]
            if words[0][0] in "xX" and len(plain) == 6 and plain[5] in MOS:
                params = {}
                for word in words:
                    if "=" in word:
                        key, _, value = word.partition("=")
                        params[key.lower()] = value
                if "w" not in params or "l" not in params:
                    raise FoldError(f"{path}: {words[0]} has no w or l")
                devices.append({"name": words[0], "nodes": plain[1:5], "model": plain[5],
                                "params": params})
            else:
                others.append(line)
    if header is None:
        raise FoldError(f"{path}: no subcircuit {cell}")
    raise FoldError(f"{path}: subcircuit {cell} has no .ends")


def group_key(device):
    drain, gate, source, bulk = device["nodes"]
    return (device["model"], frozenset((drain, source)), gate, bulk,
            round(number(device["params"]["l"]) * 1e9))


def fold(schematic, extracted):
    """Schematic units with the extracted fingers' areas, in schematic order."""
    units = defaultdict(list)
    for device in schematic:
        units[group_key(device)].append(device)
    fingers = defaultdict(list)
    for device in extracted:
        fingers[group_key(device)].append(device)
    if set(units) != set(fingers):
        missing = [sorted(k[1]) + [k[2], k[0]] for k in set(units) ^ set(fingers)]
        raise FoldError(f"device groups differ between schematic and layout: {missing}")

    folded = []
    for key, group in units.items():
        drawn = fingers[key]
        width = sum(number(d["params"]["w"]) for d in group)
        drawn_width = sum(number(d["params"]["w"]) for d in drawn)
        if abs(drawn_width - width) > 0.01 * width:
            raise FoldError(f"{group[0]['name']}: {drawn_width*1e6:.2f} um drawn against "
                            f"{width*1e6:.2f} um in the schematic")
        # a finger drawn the other way round gives its drain area to the source
        drain = group[0]["nodes"][0]
        totals = dict.fromkeys(AREAS, 0.0)
        for finger in drawn:
            swapped = finger["nodes"][0] != drain
            for name in AREAS:
                value = finger["params"].get(name)
                if value is None:
                    raise FoldError(f"{group[0]['name']}: a finger has no {name}")
                target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swapped else name
                totals[target] += number(value)
        for device in group:
            share = number(device["params"]["w"]) / width
            words = [device["name"]] + device["nodes"] + [device["model"]]
            words += [f"w={device['params']['w']}", f"l={device['params']['l']}",
                      f"ng={device['params'].get('ng', '1')}"]
            words += [f"{name}={totals[name] * share:.6g}" for name in AREAS]
            words.append("pre_layout=0")
            folded.append(" ".join(words))
    return folded


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("schematic", help="the cell's schematic netlist")
    parser.add_argument("extracted", help="Magic's netlist from signoff extract")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        _, schematic, _ = read_subckt(args.schematic, args.cell)
        header, extracted, others = read_subckt(args.extracted, args.cell)
        lines = fold(schematic, extracted)
    except FoldError as error:
        print(f"fold_extracted.py: {error}", file=sys.stderr)
        return 1
    text = [f"* {args.cell}, extracted by Magic, fingers folded into the schematic's units",
            "* written by tools/fold_extracted.py", header] + lines + others + [".ends"]
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("\n".join(text) + "\n")
    print(f"{args.cell}: {len(extracted)} fingers folded into {len(lines)} devices, "
          f"{len(others)} other elements kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())

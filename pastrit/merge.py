"""Merges the parallel unit transistors of a flat Magic extraction into multi-finger devices.

Each bit then keeps one mismatch draw over its whole area, as in the schematic,
and ngspice evaluates eight slice devices rather than 255.
"""

import argparse
import pathlib
import re
import sys

AREAS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def ports_of(schematic, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", schematic, re.M | re.I)
    if not match:
        raise NetlistError(f"the schematic has no .subckt {cell}")
    return match.group(1).split()


def body_of(extracted):
    lines = extracted.splitlines()
    start = next((n for n, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    if start is None:
        raise NetlistError("the extraction has no .subckt")
    end = next((n for n in range(start + 1, len(lines)) if lines[n].lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError("the extraction's .subckt has no .ends")
    return lines[start + 1:end]


def transistor(line):
    words = line.split()
    if len(words) < 6 or "fet" not in words[5].lower():
        return None
    values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    missing = [key for key in ("w", "l", *AREAS) if key not in values]
    if missing:
        raise NetlistError(f"{words[0]} has no {' '.join(missing)}")
    drain, gate, source, body = words[1:5]
    sizes = {key: float(values[key]) for key in ("w", *AREAS)}
    # a unit may be extracted with its drain and source the other way round
    if drain.lower() > source.lower():
        drain, source = source, drain
        sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
        sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
    return (words[5], drain, gate, source, body, values["l"], values["w"]), sizes


def merge(extracted, schematic, cell):
    ports = ports_of(schematic, cell)
    groups, others = {}, []
    for line in body_of(extracted):
        found = transistor(line) if line[:1] in "Xx" else None
        if found is None:
            if line.strip() and not line.startswith("*"):
                others.append(line.split(" $ ")[0])
            continue
        key, sizes = found
        model, drain, gate, source = key[:4]
        if len({drain.lower(), gate.lower(), source.lower()}) == 1:
            continue
        groups.setdefault(key, []).append(sizes)
    if not groups:
        raise NetlistError("the extraction holds no transistor")

    lines = [f".subckt {cell} {' '.join(ports)}"]
    for number, (key, units) in enumerate(groups.items()):
        model, drain, gate, source, body, length, _ = key
        total = {name: sum(unit[name] for unit in units) for name in ("w", *AREAS)}
        lines.append(f"XM{number} {drain} {gate} {source} {body} {model} "
                     + " ".join(f"{name}={total[name]:.6g}" for name in AREAS)
                     + f" w={total['w']:.6g} l={length} nf={len(units)}")
    lines += others
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=pathlib.Path)
    parser.add_argument("schematic", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--cell", default="comparator")
    args = parser.parse_args(argv)
    try:
        text = merge(args.extracted.read_text(), args.schematic.read_text(), args.cell)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge: {error}")
    args.output.write_text(f"* {args.cell}, extracted by Magic from its layout, parallel units merged "
                           f"(written by pastrit/merge.py)\n" + text)


if __name__ == "__main__":
    main()

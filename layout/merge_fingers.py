"""Merge the identical parallel fingers of Magic's flat netlist into one device each, by m.

Usage: merge_fingers.py FLAT MERGED
"""
import pathlib
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PARAMETER = re.compile(r"^([a-z_]+)=(\S+)$", re.IGNORECASE)
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def parse_mos(line, number):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"line {number}: a MOS device needs four nets and a model: {line!r}")
    name, drain, gate, source, bulk, model = fields[:6]
    parameters = {}
    for field in fields[6:]:
        match = PARAMETER.match(field)
        if not match:
            raise NetlistError(f"line {number}: unreadable parameter {field!r}")
        parameters[match.group(1).lower()] = match.group(2)
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"line {number}: {name} has no {key}")
    return name, drain, gate, source, bulk, model, parameters


# drain and source in a fixed order, with their areas and perimeters following them
def key_of(drain, gate, source, bulk, model, parameters):
    if source < drain:
        drain, source = source, drain
        parameters = {SWAPPED.get(key, key): value for key, value in parameters.items()}
    count = parameters.pop("m", "1")
    return (drain, gate, source, bulk, model, tuple(sorted(parameters.items()))), float(count)


def merge(text):
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends in the netlist")
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in Magic's netlist")

    groups, order, names = {}, [], {}
    kept = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) >= 6 and line[0] in "Xx" and fields[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model, parameters = parse_mos(line, number)
            key, count = key_of(drain, gate, source, bulk, model, parameters)
            if key not in groups:
                groups[key] = 0.0
                names[key] = name
                order.append(key)
                kept.append(key)
            groups[key] += count
        elif line[:1] in "Xx" and len(fields) >= 2 and any(model in line for model in MOS_MODELS):
            raise NetlistError(f"line {number}: unreadable MOS line {line!r}")
        else:
            kept.append(line)

    out = []
    for item in kept:
        if isinstance(item, tuple):
            drain, gate, source, bulk, model, parameters = item
            words = [names[item], drain, gate, source, bulk, model]
            words += [f"{key}={value}" for key, value in parameters]
            words.append(f"m={groups[item]:g}")
            out.append(" ".join(words))
        else:
            out.append(item)
    if not order:
        raise NetlistError("no MOS device in the netlist")
    return "\n".join(out) + "\n", len(order), sum(groups.values())


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    source, target = map(pathlib.Path, sys.argv[1:])
    try:
        text, devices, fingers = merge(source.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    first, rest = text.split("\n", 1)
    header = f"* merged by layout/merge_fingers.py from {source}: {fingers:g} fingers in {devices} devices\n"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(first + "\n" + header + rest)
    print(f"{target}: {fingers:g} MOS fingers merged into {devices} devices")


if __name__ == "__main__":
    main()

"""Merge the parallel fingers of an extracted netlist into one device each.

Magic writes every finger of a drawn transistor as its own device, which
nearly triples the device count of the detector against its schematic and
the CPU time of every bench that holds it. Fingers of one model, width and
length on the same four nets are one device with m fingers: the merged line
carries m and the fingers' mean junction areas and perimeters, so its
currents and capacitances are their sum. Resistors, capacitors and every
other line pass through unchanged.

    python3 layout/merge_fingers.py build/extracted/sspd.spice build/extracted/sspd_merged.spice
"""

import sys
from pathlib import Path

JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    """A device line that cannot be read."""


def parse_device(line):
    """Name, nets, model and parameters of an X line of a four-terminal MOS."""
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"short device line: {line.strip()}")
    name, nets, model = fields[0], fields[1:5], fields[5]
    values = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not value:
            raise NetlistError(f"unreadable parameter '{field}' in: {line.strip()}")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"device {name} has no {key}")
    if "m" in values or "mult" in values:
        raise NetlistError(f"device {name} is already multiplied")
    return name, nets, model, values


def is_transistor(line):
    fields = line.split()
    return (len(fields) >= 6 and fields[0][:1].upper() == "X"
            and ("fet_" in fields[5].lower()))


def merge(text):
    """The netlist with parallel fingers merged; the first finger keeps its name."""
    groups = {}
    order = []
    out = []
    for line in text.splitlines():
        if line.startswith("+"):
            raise NetlistError("continuation lines are not read")
        if not is_transistor(line):
            out.append(line)
            continue
        name, (drain, gate, source, body), model, values = parse_device(line)
        # source and drain are one pair: order them, and their junctions with them
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
            values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
        key = (model, values["w"], values["l"], drain, gate, source, body)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "sums": dict.fromkeys(JUNCTION, 0.0)}
            order.append((len(out), key))
            out.append(None)
        group = groups[key]
        group["count"] += 1
        for item in JUNCTION:
            group["sums"][item] += float(values.get(item, "0"))
    for index, key in order:
        model, width, length, drain, gate, source, body = key
        group = groups[key]
        count = group["count"]
        junctions = " ".join(f"{item}={group['sums'][item] / count:.6g}" for item in JUNCTION)
        out[index] = (f"{group['name']} {drain} {gate} {source} {body} {model} "
                      f"{junctions} w={width} l={length} m={count}")
    return "\n".join(out) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    source, target = Path(arguments[0]), Path(arguments[1])
    if not source.is_file():
        print(f"merge_fingers: {source}: no such file", file=sys.stderr)
        return 1
    try:
        merged = merge(source.read_text())
    except NetlistError as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

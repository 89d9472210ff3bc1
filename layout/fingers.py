"""Merges the parallel MOS fingers of an extracted netlist into one instance with a multiplier.

Magic writes each finger of a device as a transistor of its own, which makes the drawn core seven times as many
devices as its schematic and its transients three times as long. Fingers with the same gate, bulk and sizes whose
drain and source join the same two nets become one instance with m copies, each carrying the mean junction area
and perimeter on each net, so the totals stay as extracted. An ng-finger instance in place of m copies would take
a fifth off the gate capacitance in the kit's model. The kit scales mismatch with m w l, so the merged instance
draws the mismatch of its fingers together.
"""

import collections
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def device(line, where):
    """Name, nets (drain, gate, source, bulk), model and parameters of a MOS instance line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{where}: '{word}' is not a parameter of {words[0]}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l", *JUNCTION):
        if key not in parameters:
            raise NetlistError(f"{where}: {words[0]} has no {key}")
        value(parameters[key], where)
    return words[0], words[1:5], words[5], parameters


def merged_line(group):
    name, (drain, gate, source, bulk), model, parameters = group[0]
    copies = len(group) * value(parameters.get("m", "1"), name)
    area = {drain: 0.0, source: 0.0}
    perimeter = {drain: 0.0, source: 0.0}
    for _, nets, _, own in group:
        for net, area_key, perimeter_key in ((nets[0], "ad", "pd"), (nets[2], "as", "ps")):
            area[net] += value(own[area_key], name) / len(group)
            perimeter[net] += value(own[perimeter_key], name) / len(group)
    rest = " ".join(f"{key}={text}" for key, text in parameters.items() if key not in ("m", *JUNCTION))
    return (f"{name} {drain} {gate} {source} {bulk} {model} ad={area[drain]:.6g} pd={perimeter[drain]:.6g} "
            f"as={area[source]:.6g} ps={perimeter[source]:.6g} {rest} m={copies:g}")


def merge(text):
    """The netlist with parallel fingers merged, and the number of MOS lines before and after."""
    lines = text.splitlines()
    out = []
    groups = collections.OrderedDict()
    anchors = {}
    before = 0
    inside = False
    previous_mos = False
    for number, line in enumerate(lines, 1):
        where = f"line {number}"
        lowered = line.strip().lower()
        if lowered.startswith("+") and previous_mos:
            raise NetlistError(f"{where}: a continuation line after a MOS device is not handled")
        if lowered.startswith(".subckt"):
            if inside:
                raise NetlistError(f"{where}: .subckt inside a subcircuit")
            inside = True
        found = device(line, where) if inside else None
        previous_mos = found is not None
        if found:
            before += 1
            _, (drain, gate, source, bulk), model, parameters = found
            if drain == source:
                out.append(line)
                continue
            shared = tuple(sorted((key, text) for key, text in parameters.items() if key not in JUNCTION))
            key = (frozenset((drain, source)), gate, bulk, model, shared)
            if key not in groups:
                groups[key] = []
                anchors[key] = len(out)
                out.append(None)
            groups[key].append(found)
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(f"{where}: .ends without .subckt")
            for key, group in groups.items():
                out[anchors[key]] = merged_line(group)
            groups.clear()
            anchors.clear()
            inside = False
        out.append(line)
    if inside:
        raise NetlistError("the last subcircuit has no .ends")
    if before == 0:
        raise NetlistError("the netlist holds no MOS device")
    after = sum(1 for line in out if device(line, "merged") is not None)
    return "\n".join(out) + "\n", before, after


def main(arguments):
    if len(arguments) != 2:
        print("usage: fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = arguments
    try:
        with open(source) as stream:
            text = stream.read()
        merged, before, after = merge(text)
    except (OSError, NetlistError) as error:
        print(f"fingers: {source}: {error}", file=sys.stderr)
        return 1
    header = f"* {source} with parallel fingers merged by layout/fingers.py ({before} MOS lines to {after})\n"
    with open(target, "w") as stream:
        stream.write(header + merged)
    print(f"fingers: {before} MOS lines to {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

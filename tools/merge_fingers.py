#!/usr/bin/env python3
# ------------------------------------------------------------ merge_fingers.py
# Extracted netlist with parallel MOS fingers merged
# ---------------------------------------------------------------------------
"""Magic writes each finger as a transistor of its own, so ngspice evaluates
the compact model once per finger. Fingers with the same model, gate, bulk,
length and pair of source and drain nets become one device with ng fingers,
as in the schematic. Areas and perimeters add per net, so a finger written
with source and drain swapped gives its areas to the right side.

usage: merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parse_mos(line):
    """Name, nets, model and parameters of a kit MOS line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not value:
            raise NetlistError(f"parameter without a value in: {line.strip()}")
        params[key.lower()] = value
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise NetlistError(f"no {key} in: {line.strip()}")
    if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
        raise NetlistError(f"a finger with ng or m already set: {line.strip()}")
    return words[0], words[1:5], words[5], params


def merge(lines):
    merged = []
    groups = {}
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            merged.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = mos
        key = (model, gate, bulk, frozenset((drain, source)), number(params["l"]), params.get("pre_layout"))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                           "model": model, "params": params, "fingers": 0, "w": 0.0,
                           "area": {}, "perimeter": {}}
            merged.append(key)
        group = groups[key]
        group["fingers"] += 1
        group["w"] += number(params["w"])
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + number(params[area])
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + number(params[perimeter])

    out = []
    for item in merged:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        drain, source = group["drain"], group["source"]
        if drain == source:
            area_d = area_s = group["area"][drain] / 2
            perimeter_d = perimeter_s = group["perimeter"][drain] / 2
        else:
            area_d, area_s = group["area"][drain], group["area"][source]
            perimeter_d, perimeter_s = group["perimeter"][drain], group["perimeter"][source]
        extra = "".join(f" {key}={value}" for key, value in group["params"].items()
                        if key not in ("w", "l", "ad", "as", "pd", "ps"))
        out.append(f"{group['name']} {drain} {group['gate']} {source} {group['bulk']} {group['model']}"
                   f" w={group['w']:.6g} l={group['params']['l']} ng={group['fingers']}"
                   f" ad={area_d:.6g} as={area_s:.6g} pd={perimeter_d:.6g} ps={perimeter_s:.6g}{extra}\n")
    return out


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        if any(line.startswith("+") for line in lines):
            raise NetlistError("continuation lines are not read")
        if not any(parse_mos(line) for line in lines):
            raise NetlistError("no kit MOS device found")
        out = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {argv[1]}: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[2]}: written by tools/merge_fingers.py from {argv[1]}\n")
        handle.writelines(out)
    before = sum(1 for line in lines if parse_mos(line))
    after = sum(1 for line in out if len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    print(f"merge_fingers: {before} fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

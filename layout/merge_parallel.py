# Parallel-device merge of an extracted netlist

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREA_PAIRS = (("ad", "as"), ("pd", "ps"))
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")


def value(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def join_continuations(lines):
    joined = []
    for line in lines:
        line = line.rstrip("\n")
        if line.startswith("+"):
            if not joined:
                raise ValueError("continuation line before any element")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6:
        raise ValueError(f"short device line: {line!r}")
    name, drain, gate, source, body, model = fields[:6]
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise ValueError(f"parameter without a value in {name}: {item!r}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"{name} has no {key}")
    return name, [drain, gate, source, body], model, params


def merge(lines):
    """Merge MOS instances that share nets, model, w and l; drop those whose four terminals are one net."""
    lines = join_continuations(lines)
    groups = {}
    order = []
    out_before, out_after = [], []
    dropped = 0
    seen_devices = False
    # Group the MOS lines, keeping every other line in place
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS_MODELS:
            seen_devices = True
            name, (drain, gate, source, body), model, params = parse_mos(line)
            if drain == gate == source == body:
                dropped += 1
                continue
            # Order drain and source by name, so that a finger drawn the other way round joins its group
            swapped = source < drain
            if swapped:
                drain, source = source, drain
            count = int(round(value(params.get("m", "1"))))
            key = (drain, gate, source, body, model, params["w"], params["l"])
            areas = {}
            for first, second in AREA_PAIRS:
                a, b = value(params.get(first, "0")), value(params.get(second, "0"))
                areas[first], areas[second] = (b, a) if swapped else (a, b)
            if key not in groups:
                groups[key] = {"count": 0, "sums": {k: 0.0 for k in areas}, "extra": params}
                order.append(key)
            group = groups[key]
            group["count"] += count
            for k, v in areas.items():
                group["sums"][k] += v * count
        elif not seen_devices:
            out_before.append(line)
        else:
            out_after.append(line)

    # Write one instance a group, with the mean areas of its units
    merged = []
    for index, key in enumerate(order):
        drain, gate, source, body, model, width, length = key
        group = groups[key]
        count = group["count"]
        areas = " ".join(f"{k}={group['sums'][k] / count:.6g}" for k in ("ad", "as", "pd", "ps"))
        extra = " ".join(f"{k}={v}" for k, v in group["extra"].items()
                         if k not in ("w", "l", "m", "ad", "as", "pd", "ps"))
        merged.append(f"XM{index} {drain} {gate} {source} {body} {model} w={width} l={length} {areas} {extra}"
                      f" m={count}".replace("  ", " "))
    return out_before + merged + out_after, len(order), dropped


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args()

    with open(args.netlist) as handle:
        lines = handle.readlines()
    result, devices, dropped = merge(lines)
    if devices == 0:
        sys.exit(f"{args.netlist}: no MOS device found")
    with open(args.output, "w") as handle:
        handle.write("\n".join(result) + "\n")
    capacitors = sum(1 for line in result if line[:1] in "Cc")
    print(f"merged {args.netlist}: {devices} MOS instances, {dropped} shorted dummies dropped, "
          f"{capacitors} capacitors kept, written to {args.output}")


if __name__ == "__main__":
    main()

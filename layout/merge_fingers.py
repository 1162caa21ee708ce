"""Merge the fingers that Magic extracts as separate MOS devices into one device each.

    python3 layout/merge_fingers.py EXTRACTED OUT

Fingers in parallel (same model, gate, bulk and length, drain and source on the same two nets
in either order) become one device with their summed width, junction areas and perimeters and
ng set to their count. Every other line, parasitic capacitors included, is kept as it is.
"""

import re
import sys
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("w", "ad", "as", "pd", "ps")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def merge(lines):
    groups, order, kept = {}, [], []
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MODELS:
            kept.append((None, line))
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = dict(word.split("=", 1) for word in words[6:])
        if "ng" in params or "m" in params and params["m"] != "1":
            raise ValueError(f"{name} already carries ng or m")
        key = (model, gate, bulk, params["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "params": params,
                           "sums": dict.fromkeys(SUMMED, 0.0), "count": 0}
            order.append(key)
            kept.append((key, None))
        group = groups[key]
        flipped = drain != group["drain"]
        for field in SUMMED:
            source_field = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(field, field) if flipped else field
            group["sums"][field] += number(params[source_field])
        group["count"] += 1
    out = []
    for key, line in kept:
        if key is None:
            out.append(line)
            continue
        group = groups[key]
        model, gate, bulk, length, _ = key
        extra = " ".join(f"{field}={value}" for field, value in group["params"].items()
                         if field not in SUMMED and field != "l")
        sums = " ".join(f"{field}={group['sums'][field]:.6g}" for field in SUMMED)
        out.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                   f"{sums} l={length} ng={group['count']} {extra}".rstrip())
    return out


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    lines = Path(argv[1]).read_text().splitlines()
    Path(argv[2]).write_text("\n".join(merge(lines)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

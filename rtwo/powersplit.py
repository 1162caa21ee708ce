"""Supply power of each part of the ring on the extracted segment, a design run.

    python3 -m rtwo.powersplit netlist EXTRACTED OUT   the segment with a probe on each part's supply
    python3 -m rtwo.powersplit deck OUT                the copies of the levels above it, and the deck
    python3 -m rtwo.powersplit report [FOLDER]         the figures of one run, from its table

Every device with a terminal on vddr or on the buffers' vbuf is given to the part whose nets it
touches, and that terminal moves to the part's own node, which a 0 V source joins to its supply
inside the segment. The bulk stays on the supply. The tap buffers are those of the even
segments, the dummies (unpowered) those of the odd.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from .post import WaveformError, settled
from .wave import load, short_name

PARTS = ("amp", "bufp", "bufn", "bank")
PREFIXES = {"xamp": "amp", "ap": "amp", "an": "amp", "xbufp": "bufp", "tp": "bufp", "xbufn": "bufn",
            "tn": "bufn", "xbank": "bank", "b0": "bank", "b1": "bank", "b2": "bank", "b3": "bank"}
SEGMENTS = 8
LEVELS = ("rtwo_seg", "rtwo_span", "rtwo_ring", "rtwo_top", "rtwo_bench", "rtwo_mixer")
SOURCES = ("netlist/rtwo_ring.spice", "netlist/rtwo_top.spice", "benches/fixture.spice")
SUFFIX = "_psplit"
SUPPLIES = ("vddr", "vbuf")


class SplitError(Exception):
    pass


def part_of(nets):
    """The part that a device belongs to, from the nets other than vddr that it touches."""
    found = set()
    for net in nets:
        head = net.split("_")[0]
        if net in PREFIXES:
            found.add(PREFIXES[net])
        elif head in PREFIXES and head.startswith("x"):
            found.add(PREFIXES[head])
    if len(found) != 1:
        raise SplitError(f"nets {' '.join(nets)} belong to {sorted(found) or 'no part'}")
    return found.pop()


def split_netlist(text):
    """The extracted segment with each MOS terminal on a supply moved to its part's probed node.

    The supplies are vddr and the buffers' own vbuf; the probe joins a part's node to the supply
    that its devices sit on, and a part on both supplies fails.
    """
    lines, used, inside = [], {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "rtwo_seg"]:
            inside = True
            line = line.replace("rtwo_seg", "rtwo_seg" + SUFFIX, 1)
        elif inside and words[:1] == [".ends"]:
            lines += [f"vpart_{part} {used[part]} vddr_{part} 0" for part in PARTS if part in used]
            inside = False
            line = f".ends rtwo_seg{SUFFIX}"
        elif inside and words and words[0].upper().startswith("X") and any("mos" in word for word in words[5:6]):
            drain, gate, source, bulk = words[1:5]
            supply = [net for net in (drain, source) if net in SUPPLIES]
            if supply:
                part = part_of([net for net in (drain, gate, source) if net not in SUPPLIES])
                if used.setdefault(part, supply[0]) != supply[0]:
                    raise SplitError(f"part {part} sits on both {used[part]} and {supply[0]}")
                words[1:4] = [f"vddr_{part}" if net == supply[0] else net for net in (drain, gate, source)]
                line = " ".join(words)
        lines.append(line)
    if not used:
        raise SplitError("no MOS device on vddr in rtwo_seg")
    return "\n".join(lines) + "\n"


DECK = """RTWO supply power of each part at code 8, extracted segment
.include {root}/netlist/rtwo_tl.spice
.include {out}/rtwo_seg{suffix}.spice
.include {out}/levels{suffix}.spice

xb rtwo_bench{suffix} vsup={{vdd}} code=8
.include {root}/benches/probes.spice
.include {root}/benches/preset.spice
.save v(xb.nsup) v.xb.vsup#branch
{saves}

.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstop
let psup = -v(xb.nsup) * v.xb.vsup#branch
wrdata powersplit.txt all
.endc
.end
"""


def levels(root=Path(".")):
    """The ring, top and fixture with every level renamed, so they take the probed segment."""
    text = "\n".join((Path(root) / source).read_text() for source in SOURCES)
    for level in LEVELS:
        text = re.sub(rf"\b{level}\b", f"{level}{SUFFIX}", text)
    return text + "\n"


def probe(segment, part):
    return f"v.xb.xtop.xring.x{segment}.xseg.vpart_{part}#branch"


def deck(out, root=Path(".")):
    saves = "\n".join(f".save {probe(segment, part)}" for segment in range(SEGMENTS) for part in PARTS)
    return DECK.format(root=Path(root).resolve(), out=Path(out).resolve(), suffix=SUFFIX, saves=saves)


def report(folder):
    """Power of each part in mW, at the supply pin's mean voltage, in the settled window."""
    waves = load(Path(folder) / "powersplit.txt")
    state = settled(waves)
    part = state["part"]
    supply = float(np.mean(part["vdd"]))
    total = float(np.mean(part["psup"])) * 1e3

    def power(names):
        missing = [name for name in names if name not in part.columns]
        if missing:
            raise WaveformError(f"{waves.source}: no column {missing[0]}")
        return supply * sum(float(np.mean(part[name])) for name in names) * 1e3

    def column(segment, name):
        return short_name(probe(segment, name))

    figures = {
        "p_amp_mw": power([column(k, "amp") for k in range(SEGMENTS)]),
        "p_tap_buffers_mw": power([column(k, name) for k in range(0, SEGMENTS, 2) for name in ("bufp", "bufn")]),
        "p_dummy_buffers_mw": power([column(k, name) for k in range(1, SEGMENTS, 2) for name in ("bufp", "bufn")]),
        "p_bank_drivers_mw": power([column(k, "bank") for k in range(SEGMENTS)]),
        "p_mw": total,
    }
    figures["p_rest_mw"] = total - sum(value for name, value in figures.items() if name != "p_mw")
    return figures


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "netlist":
            out = Path(argv[3])
            out.mkdir(parents=True, exist_ok=True)
            (out / f"rtwo_seg{SUFFIX}.spice").write_text(split_netlist(Path(argv[2]).read_text()))
            return 0
        if len(argv) == 3 and argv[1] == "deck":
            out = Path(argv[2])
            out.mkdir(parents=True, exist_ok=True)
            (out / f"levels{SUFFIX}.spice").write_text(levels())
            (out / "powersplit.sp").write_text(deck(out))
            return 0
        if len(argv) in (2, 3) and argv[1] == "report":
            folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
            for name, value in report(folder).items():
                print(f"{name} = {value:.6g}")
            return 0
    except (SplitError, WaveformError, OSError) as error:
        print(f"powersplit: {error}", file=sys.stderr)
        return 1
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Pushing split into bias, tap buffers and ring, a design run outside the product netlists.

    python3 -m rtwo.split netlists OUT     copies of the ring with one part's supply held, and decks
    python3 -m rtwo.split report DIR       table of the runs logged in DIR/CORNER_VARIANT.log

Each copy renames every subcircuit above the leaves with the variant's suffix and moves the
held part's supply pin onto the global node vfix, which the deck holds at a fixed voltage.
"""

import re
import sys
from pathlib import Path

VARIANTS = {
    "none": (),
    "bias": ("bias",),
    "buffers": ("buffers",),
    "both": ("bias", "buffers"),
}
CORNERS = ("tt", "slow", "fast")
LEVELS = ("rtwo_seg", "rtwo_span", "rtwo_ring", "rtwo_top", "rtwo_bench", "rtwo_mixer")
SOURCES = ("netlist/rtwo_seg.spice", "netlist/rtwo_ring.spice", "netlist/rtwo_top.spice", "benches/fixture.spice")
HELD_LINES = {
    "bias": (r"^(xbias )vddr( vbn vplate vss rtwo_bias)", r"\1vfix\2"),
    "buffers": (r"^(x[0246] .* b0 b1 b2 b3 v[0246] )v[0246]( vbn vplate vss rtwo_span)", r"\1vfix\2"),
}


def netlist(variant, root=Path(".")):
    text = "\n".join((root / source).read_text() for source in SOURCES)
    for part in VARIANTS[variant]:
        pattern, replacement = HELD_LINES[part]
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count == 0:
            raise ValueError(f"no supply pin of the {part} found to hold")
    for level in LEVELS:
        text = re.sub(rf"\b{level}\b", f"{level}_{variant}", text)
    return f".global vfix\n{text}\n"


DECK = """RTWO pushing split at code 8, {held} held
.include netlist/rtwo_tl.spice
.include build/xschem/rtwo_amp.spice
.include build/xschem/rtwo_bank.spice
.include build/xschem/rtwo_buf.spice
.include build/split/{variant}.spice

* Held parts run from vfix, at the corner's vddr.
.param step=0.02
xb rtwo_bench_{variant} vsup={{vdd+step}} code=8
vfix vfix 0 {{vdd-0.015}}

.include benches/probes.spice
.include benches/preset.spice

* The schematic settles more slowly than the drawn segment, so these runs are longer than the benches'.
.csparam tsplit={{vdd < 1.17 ? 16e-9 : (vdd > 1.23 ? 7e-9 : 10e-9)}}

.control
set wr_singlescale
set wr_vecnames
tran 1p $&tsplit
wrdata split_hi.txt all
alterparam step=-0.02
reset
tran 1p $&tsplit
wrdata split_lo.txt all
.endc
.end
"""


def deck(variant):
    held = " and ".join(VARIANTS[variant]) or "nothing"
    return DECK.format(variant=variant, held=held)


def parts(push):
    """Pushing of each part, from runs with nothing, the bias, the buffers and both held."""
    bias = push["none"] - push["bias"]
    buffers = push["none"] - push["buffers"]
    ring = push["both"]
    return {"total": push["none"], "bias": bias, "buffers": buffers, "ring": ring,
            "interaction": push["none"] - bias - buffers - ring}


def read_push(log):
    match = re.findall(r"\bpush_signed_mhz_per_v=([-+0-9.eE]+)", Path(log).read_text())
    if len(match) != 1:
        raise ValueError(f"{log}: no single push_signed_mhz_per_v figure")
    return float(match[0])


def report(folder):
    folder = Path(folder)
    rows = []
    for corner in CORNERS:
        push = {variant: read_push(folder / f"{corner}_{variant}.log") for variant in VARIANTS}
        split = parts(push)
        rows.append(f"| {corner} | " + " | ".join(f"{split[name]:+.0f}" for name in
                                                 ("total", "bias", "buffers", "ring", "interaction")) + " |")
    return "\n".join(["| Corner | Total | Bias | Buffers | Ring | Interaction |",
                      "|---|---|---|---|---|---|", *rows])


def main(argv):
    if len(argv) == 3 and argv[1] == "netlists":
        out = Path(argv[2])
        out.mkdir(parents=True, exist_ok=True)
        for variant in VARIANTS:
            (out / f"{variant}.spice").write_text(netlist(variant))
            (out / f"{variant}.sp").write_text(deck(variant))
        return 0
    if len(argv) == 3 and argv[1] == "report":
        print(report(argv[2]))
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))

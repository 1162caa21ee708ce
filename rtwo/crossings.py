"""Table of the runs of `make crossings`, from the logs that signoff sim wrote.

    python3 -m rtwo.crossings DIR      reads DIR/CORNER_BENCH.log for every corner and bench
"""

import re
import sys
from pathlib import Path

CORNERS = ("ss_cold", "ss_hot", "ff_hot_low", "ff_cold_high", "ff_passives_wcs", "ss_passives_bcs")
FIGURES = {
    "amp": ("direction_ratio", "growth_fwd_c0", "growth_ratio", "g_pair_ms", "dc_buf_ff_per_v"),
    "bias": ("i_ref_ua", "i_push_pct", "t_settle_ns", "overshoot_pct"),
    "buf": ("c_in_ff", "dc_dv_ff_per_v", "tap_low_v", "tap_high_v", "duty_pct"),
    "detect": ("trip_vpp", "ready_open_v", "vref_zero_ok", "ready_pulse_low"),
    "leak": ("i_pd_ua",),
    "tune": ("f0_ghz", "f15_ghz", "step78_mhz", "settle_ns"),
}


class CrossingError(ValueError):
    pass


def figures(log, bench):
    """The bench's figures from the first line of its log, 'BENCH CORNER: name=value, ...'.

    A figure of several runs is printed as a range, 'low..high', and read as a pair.
    """
    path = Path(log)
    if not path.exists():
        raise CrossingError(f"{path}: no log")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(f"{bench} "):
        raise CrossingError(f"{path}: no result line for {bench}")
    text = lines[0].split(":", 1)[1] if ":" in lines[0] else ""
    pairs = re.findall(r"(\w+)=([-+0-9.eE]+(?:\.\.[-+0-9.eE]+)?)", text)
    return {name: tuple(float(part) for part in value.split("..")) for name, value in pairs}, lines[0]


def cell(log, bench):
    try:
        values, line = figures(log, bench)
    except CrossingError as error:
        return f"no run ({error})"
    shown = [f"{name} {' to '.join(f'{part:.4g}' for part in values[name])}" for name in FIGURES[bench] if name in values]
    if not shown:
        return "failed: " + line.split(":", 1)[-1].strip()[:120]
    missing = [name for name in FIGURES[bench] if name not in values]
    return ", ".join(shown + [f"{name} none" for name in missing])


def report(folder):
    folder = Path(folder)
    rows = ["| Corner | Bench | Figures |", "|---|---|---|"]
    for corner in CORNERS:
        for bench in FIGURES:
            rows.append(f"| {corner} | {bench} | {cell(folder / f'{corner}_{bench}.log', bench)} |")
    return "\n".join(rows)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    print(report(argv[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

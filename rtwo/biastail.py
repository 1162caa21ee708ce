"""Start-up from power-down at the low tail of the bias under mismatch, on the extracted segment.

    python3 -m rtwo.biastail            a command bench of signoff, one corner a call

The amplifiers' current, and with it the ring's swing, follows vbn from rtwo_bias, and the bias
generator's own mismatch moves vbn more than any other part of the circuit does. A few plain
mismatch samples seldom reach the low tail of vbn, so this bench:

1. draws the header and the bias alone over DRAWS fixed seeds with the kit's mismatch sections at
   the corner, and reads vbn at their operating point;
   (draws.csv in the run's folder);
2. runs the whole circuit's start-up deck (benches/startup.sp) in mismatch at the RUNS seeds
   with the lowest vbn, in parallel.

ngspice draws each device's mismatch as it expands the netlist, in order. The bias deck places
the header and the bias as rtwo_top does, ahead of every other kit device, so the whole circuit
at the same seed draws the same values for them. Both decks print the threshold shift drawn for
every MOS of rtwo_bias, and each run must find the values of its draw. vbn at the draw's operating
point ranks the seeds; the run's own vbn, read over its last nanosecond, is printed beside it.

Figures: the draws' mean, sigma and lowest vbn, each run's seed, drawn vbn and its distance from
the mean in sigmas, and its ready time, least ring-node swing and good taps as the start-up bench
reads them; then the worst of the runs, which the rows hold. A run in which ready does not rise
gives NEVER_NS as its ready time, and its swing and taps over the run's last nanosecond. The
segment must be the extracted one.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure
from .post import RING_NODES, TAPS, NotRotating, ring_state
from .records import EXTRACTED_MARK, SIM_ERROR, rooted
from .wave import WaveformError, load

ROOT = Path(__file__).resolve().parent.parent
STARTUP_DECK = ROOT / "benches/startup.sp"
DRAWS = 400
RUNS = 2
SEED_BASE = 1  # draw i has seed SEED_BASE + i
DRAW_WORKERS = 4
DRAWN_MATCH_V = 1e-9  # printed with ten digits; a different draw differs by about a millivolt
NEVER_NS = 999.0
AFTER_READY = 1e-9
MISMATCH_LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")
LIB_LINE = re.compile(r"^\.lib\s+(\S+)\s+(\w+)\s*$", re.IGNORECASE)
SEED_OPTION = re.compile(r"\bseed\s*=\s*\S+\s*", re.IGNORECASE)
VBN_PRINT = re.compile(r"^v\(([\w.]*vbn)\)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
DRAWN_PRINT = re.compile(r"^@n\.[\w.]*?xbias\.(\w+)\.n(sg13_lv_[np]mos)\[delvto\]\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
MOS_LINE = re.compile(r"^(x\w+)\s+(?:\S+\s+){4}(sg13_lv_[np]mos)\b", re.IGNORECASE)
NOT_RING = set(TAPS) | {"vdd", "vddr", "en", "ready", "vbn"}


class TailError(Exception):
    pass


# DECKS

def mismatch_header(text):
    """The corner's header with the kit's mismatch section of each device library, and no seed.

    Every library of MISMATCH_LIBS must be there, each once. The other options stay.
    """
    lines, found = [], []
    for line in text.splitlines():
        if line.lower().startswith(".option"):
            line = SEED_OPTION.sub("", line).rstrip()
            if line.lower() == ".option":
                continue
        match = LIB_LINE.match(line.strip())
        if match and Path(match.group(1)).name in MISMATCH_LIBS:
            name, section = Path(match.group(1)).name, match.group(2)
            if section.lower().endswith("_mismatch"):
                raise TailError(f"header: {name} already holds its mismatch section")
            found.append(name)
            line = f".lib {match.group(1)} {section}_mismatch"
        lines.append(line)
    missing = [name for name in MISMATCH_LIBS if name not in found]
    twice = sorted({name for name in found if found.count(name) > 1})
    if missing or twice:
        raise TailError("header: " + "; ".join(
            part for part in (missing and "no " + ", ".join(missing), twice and "twice " + ", ".join(twice)) if part))
    return "\n".join(lines) + "\n"


def bias_devices(netlist_text):
    """The MOS instances of rtwo_bias in a netlist, as (instance, model), in lower case."""
    body = re.search(r"^\.subckt\s+rtwo_bias\b.*?$(.*?)^\.ends\b", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise TailError("netlist: no rtwo_bias subcircuit")
    devices = [(match.group(1).lower(), match.group(2).lower())
               for match in map(MOS_LINE.match, body.group(1).splitlines()) if match]
    if not devices:
        raise TailError("netlist: rtwo_bias holds no sg13_lv MOS")
    return devices


def drawn_prints(devices, path):
    """print lines of each device's drawn threshold shift, path being the bias instance."""
    return [f"print @n.{path}.{name}.n{model}[delvto]" for name, model in devices]


def drawn_values(log_text, devices, source):
    """The threshold shift printed for every device, each once."""
    found = {}
    for name, model, value in DRAWN_PRINT.findall(log_text):
        if name in found:
            raise TailError(f"{source}: {name} printed twice")
        found[name] = float(value)
    missing = [name for name, _ in devices if name not in found]
    if missing:
        raise TailError(f"{source}: no drawn threshold shift of " + ", ".join(missing))
    return found


def same_draws(first, second, devices):
    """Devices whose drawn threshold shifts differ between two decks."""
    return [name for name, _ in devices if abs(first[name] - second[name]) > DRAWN_MATCH_V]


def bias_deck(seed, header, netlist, devices):
    """Header and bias alone at the corner's vdd with en high, in rtwo_top's order."""
    return "\n".join([
        f"rtwo_bias mismatch draw, seed {seed}",
        f".include {header}",
        f".option seed={seed}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "xhead vdd vdd vddr 0 rtwo_header",
        "xbias vddr vbn vplate 0 rtwo_bias",
        ".control",
        "op",
        "print v(vbn)",
        *drawn_prints(devices, "xbias"),
        ".endc",
        ".end",
    ]) + "\n"


def startup_deck(seed, header, netlist, devices, source=STARTUP_DECK):
    """The start-up bench's deck with the mismatch header, the seed, vbn saved and the draws printed."""
    lines = Path(source).read_text().splitlines()
    if not lines or lines.count(".control") != 1 or lines.count(".endc") != 1:
        raise TailError(f"{source}: no title line, or not exactly one .control block")
    body = []
    for line in map(rooted, lines[1:]):
        if line.strip() == ".control":
            body.append(".save v(xb.xtop.vbn)")
        if line.strip() == ".endc":
            body += drawn_prints(devices, "xb.xtop.xbias")
        body.append(line)
    head = [f"{lines[0]}, mismatch seed {seed}", f".include {header}", f".option seed={seed}", f".include {netlist}"]
    return "\n".join(head + body) + "\n"


# SIMULATION

def simulate(folder, name, text):
    """Run one deck in folder; its log, or TailError on an ngspice error."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text()
    problem = SIM_ERROR.search(log_text)
    if done.returncode != 0 or problem:
        reason = problem.group(0).strip() if problem else "no message"
        raise TailError(f"ngspice exited with {done.returncode} ({reason}), see {folder / name}.log")
    return log_text


def printed_vbn(log_text, source):
    found = VBN_PRINT.findall(log_text)
    if len(found) != 1:
        raise TailError(f"{source}: {len(found)} printed vbn values, expected one")
    return float(found[0][1])


def draw(folder, seed, header, netlist, devices):
    """vbn of the bias alone at one seed, and the threshold shifts drawn for its devices."""
    place = folder / "draws"
    log = place / f"seed{seed}.log"
    text = simulate(place, f"seed{seed}", bias_deck(seed, header, netlist, devices))
    value, drawn = printed_vbn(text, log), drawn_values(text, devices, log)
    for suffix in (".sp", ".log"):
        (place / f"seed{seed}{suffix}").unlink()
    return value, drawn


def lowest(seeds, values, count):
    """The count seeds of lowest value, lowest first."""
    seeds, values = list(seeds), np.asarray(values, dtype=float)
    if len(seeds) != values.size or values.size < count or not np.all(np.isfinite(values)):
        raise TailError(f"{values.size} draws for {len(seeds)} seeds, {count} wanted, or a value not finite")
    order = np.argsort(values, kind="stable")[:count]
    return [seeds[index] for index in order]


# FIGURES OF ONE RUN

def run_figures(waves):
    """Ready time, least ring-node swing and good taps, as the start-up bench reads them.

    They are read in the nanosecond after ready rises, or in the run's last nanosecond when it
    does not rise, with NEVER_NS as the ready time. A ring that does not rotate forward there
    has no good taps.
    """
    supply = float(np.max(waves["vdd"]))
    enable = measure.crossings(waves.time, waves["en"], supply / 2)
    if enable.size == 0:
        raise WaveformError(f"{waves.source}: en never rises")
    nodes = [name for name in waves.columns if name not in NOT_RING]
    if len(nodes) != RING_NODES:
        raise WaveformError(f"{waves.source}: {len(nodes)} ring nodes, expected {RING_NODES}")
    ready = measure.crossings(waves.time, waves["ready"], supply / 2)
    ready = ready[ready > enable[0]]
    if ready.size and ready[0] + AFTER_READY <= waves.time[-1]:
        start, t_ready = ready[0], (ready[0] - enable[0]) * 1e9
    elif ready.size:
        raise WaveformError(f"{waves.source}: the run ends less than 1 ns after ready")
    else:
        start, t_ready = waves.time[-1] - AFTER_READY, NEVER_NS
    window = waves.window(start, start + AFTER_READY)
    try:
        taps = ring_state(waves, start, start + AFTER_READY)["good_taps"]
    except NotRotating:
        taps = 0
    return {
        "t_ready_ns": float(t_ready),
        "vpp_min_v": float(min(np.ptp(window[name]) for name in nodes)),
        "good_taps": int(taps),
        "vbn_end_v": float(np.mean(window["vbn"])),
    }


def worst(runs):
    """The latest ready, the least swing and the fewest good taps over the runs."""
    if not runs:
        raise TailError("no run to judge")
    return {
        "t_ready_ns": max(run["t_ready_ns"] for run in runs),
        "vpp_min_v": min(run["vpp_min_v"] for run in runs),
        "good_taps": min(run["good_taps"] for run in runs),
    }


def one_run(folder, seed, vbn, drawn, header, netlist, devices):
    run = folder / f"run_seed{seed}"
    text = simulate(run, "startup", startup_deck(seed, header, netlist, devices))
    differ = same_draws(drawn, drawn_values(text, devices, run / "startup.log"), devices)
    if differ:
        raise TailError(f"seed {seed}: the whole circuit drew other values for " + ", ".join(differ))
    return {"seed": seed, "vbn_v": vbn, **run_figures(load(run / "startup.txt"))}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    env = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST")}
    absent = [name for name, value in env.items() if not value]
    if absent:
        raise TailError("not run by signoff: no " + ", ".join(f"$SIGNOFF_{name}" for name in absent))
    folder, netlist = Path(env["DIR"]), Path(env["NETLIST"])
    if EXTRACTED_MARK not in (netlist.read_text() if netlist.is_file() else ""):
        raise TailError(f"{netlist}: no extracted rtwo_seg; this bench judges the drawn segment only")
    header = folder / "mismatch_header.spice"
    header.write_text(mismatch_header(Path(env["HEADER"]).read_text()))
    devices = bias_devices(netlist.read_text())
    seeds = [SEED_BASE + index for index in range(DRAWS)]
    with ThreadPoolExecutor(DRAW_WORKERS) as pool:
        draws = list(pool.map(lambda seed: draw(folder, seed, header, netlist, devices), seeds))
    values = np.array([value for value, _ in draws])
    (folder / "draws.csv").write_text("seed,vbn_v\n" + "".join(f"{seed},{value:.6f}\n" for seed, value in zip(seeds, values)))
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    chosen = lowest(seeds, values, RUNS)
    drawn = dict(zip(seeds, draws))
    with ThreadPoolExecutor(RUNS) as pool:
        runs = list(pool.map(lambda seed: one_run(folder, seed, float(drawn[seed][0]), drawn[seed][1], header,
                                                  netlist, devices), chosen))
    figures = {"draws": DRAWS, "vbn_mean_v": mean, "vbn_sigma_mv": sigma * 1e3, "vbn_low_v": float(np.min(values))}
    for index, run in enumerate(runs, start=1):
        figures.update({
            f"run{index}_seed": run["seed"],
            f"run{index}_vbn_v": run["vbn_v"],
            f"run{index}_vbn_sigmas": (run["vbn_v"] - mean) / sigma,
            f"run{index}_vbn_end_v": run["vbn_end_v"],
            f"run{index}_t_ready_ns": run["t_ready_ns"],
            f"run{index}_vpp_min_v": run["vpp_min_v"],
            f"run{index}_good_taps": run["good_taps"],
        })
    figures.update(worst(runs))
    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TailError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

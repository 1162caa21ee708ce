"""Model bench: transistor runs of the ring on the extracted segment, the model's fit and its check.

    python3 -m rtwo.modelbench              a command bench of signoff, one corner a call
    python3 -m rtwo.modelbench report DIR V the figures again from the tables in DIR, at vdd V

Two ngspice decks, four runs each, run every condition of CONDITIONS from the forward preset
of the other ring benches: codes 15, 14, 13, 11 and 7 and code 8 at the corner's vdd, and code
8 at vdd + 20 mV and vdd - 20 mV. Each run is read once it has settled by the benches' rule, two consecutive
1 ns windows within 2 MHz. The runs marked fit give C_fixed, dC_i and k_push (rtwo.model);
code 8 at vdd is the transistor run that the model's code 8 is compared with. Each run's
frequency goes into runs.csv, the model's table into table.csv.

The segment must be the extracted one: the bench stops with a message when $SIGNOFF_NETLIST
holds rtwo_seg from its schematic or not at all.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model
from .post import NotRotating, settled, worst_settling
from .wave import WaveformError, load

ROOT = Path(__file__).resolve().parent.parent
CONDITIONS = [  # code, supply step from the corner's vdd (V), use in the model
    (15, 0.0, "fit"),
    (14, 0.0, "fit"),
    (13, 0.0, "fit"),
    (11, 0.0, "fit"),
    (7, 0.0, "fit"),
    (8, 0.0, "check"),
    (8, +0.02, "fit"),
    (8, -0.02, "fit"),
]
EXTRACTED_MARK = "* rtwo_seg, extracted"
DECKS = 2


def run_length(vdd):
    """Length of each run at a corner's supply, in s.

    The eight runs settle from the preset within 2.3, 1.5 and 0.4 ns at slow, typical and fast on
    the drawn segment, and the rule then needs two 1 ns windows.
    """
    if vdd < 1.17:
        return 4.5e-9
    if vdd > 1.23:
        return 2.6e-9
    return 3.7e-9


def table_name(index):
    code, step, _ = CONDITIONS[index]
    return f"model_c{code}_{round(step * 1e3):+d}mv.txt"


def deck(header, netlist, vdd, indices=None):
    """A deck that runs the conditions of the given indices, all of them by default."""
    indices = list(range(len(CONDITIONS))) if indices is None else list(indices)
    lines = [
        "RTWO model bench: codes 15, 14, 13, 11, 7 and 8, and code 8 at vdd +/- 20 mV",
        f".include {header}",
        f".include {netlist}",
    ]
    lines += [f".include {ROOT / part}" for part in
              ("netlist/rtwo_tl.spice", "netlist/rtwo_ring.spice", "netlist/rtwo_top.spice", "benches/fixture.spice")]
    first_code, first_step, _ = CONDITIONS[indices[0]]
    lines += [
        "",
        f".param code={first_code} step={first_step:g}",
        "xb rtwo_bench vsup={vdd+step} code={code}",
        f".include {ROOT / 'benches/probes.spice'}",
        f".include {ROOT / 'benches/preset.spice'}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index in indices:
        code, step, _ = CONDITIONS[index]
        if index != indices[0]:
            lines += [f"alterparam code={code}", f"alterparam step={step:g}", "reset"]
        lines += [f"tran 1p {run_length(vdd):.4g}", f"wrdata {table_name(index)} all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_conditions(folder, vdd):
    """Each condition's settled ring state, from its own table."""
    states = []
    for index, (code, step, use) in enumerate(CONDITIONS):
        try:
            state = settled(load(folder / table_name(index)))
        except WaveformError as error:
            raise WaveformError(f"code {code} at vdd {step * 1e3:+.0f} mV: {error}") from None
        state.update(code=code, vdd_v=vdd + step, use=use)
        states.append(state)
    return states


def figures(states, V0):
    runs = [model.Run(state["code"], state["vdd_v"], state["freq"], state["use"]) for state in states]
    check = model.check_run(runs, V0)
    checked = next(state for state in states if state["use"] == "check")
    # tap k lags tap 0 by the sum of the lags before it; its offset is that less k * 45 degrees
    offsets = np.concatenate([[0.0], np.cumsum(np.asarray(checked["lags"][:7]) - 45.0)])
    fitted = model.fit(runs, V0, offsets_deg=tuple(float(x) for x in offsets))
    result = model.figures(fitted, check)
    result.update(worst_settling(states))
    result["tap_offset_deg"] = float(np.max(np.abs(fitted.offsets_deg)))
    return runs, fitted, result


def report(folder, vdd):
    states = read_conditions(folder, vdd)
    runs, fitted, result = figures(states, vdd)
    model.write_runs(folder / "runs.csv", runs)
    with open(folder / "table.csv", "w") as stream:
        stream.write("code,freq_hz\n")
        for code, freq in zip(model.CODES, fitted.table()):
            stream.write(f"{code},{freq:.1f}\n")
    return result


def run(folder, header, netlist, vdd):
    text = Path(netlist).read_text() if Path(netlist).is_file() else ""
    if EXTRACTED_MARK not in text:
        raise model.ModelError(f"{netlist}: no extracted rtwo_seg; the model is fitted to the drawn segment only")
    # Two decks of four runs each, so that the slow corner's eight runs take half as long.
    jobs = []
    for part in range(DECKS):
        name = f"model_{part}"
        (folder / f"{name}.sp").write_text(deck(header, netlist, vdd, range(part, len(CONDITIONS), DECKS)))
        log = open(folder / f"{name}.log", "w")
        jobs.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                                 stderr=subprocess.STDOUT)))
    for name, log, job in jobs:
        code = job.wait()
        log.close()
        if code != 0:
            raise model.ModelError(f"ngspice exited with {code}, see {folder / (name + '.log')}")
    for index in range(len(CONDITIONS)):
        stop = load(folder / table_name(index)).time[-1]
        if stop < run_length(vdd) - 1e-12:
            raise model.ModelError(f"{table_name(index)} stops at {stop * 1e9:.3f} ns of {run_length(vdd) * 1e9:.3f}")
    return report(folder, vdd)


def main(argv):
    try:
        if argv[:1] == ["report"] and len(argv) == 3:
            result = report(Path(argv[1]), float(argv[2]))
        elif not argv:
            env = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "VDD")}
            absent = [name for name, value in env.items() if not value]
            if absent:
                raise model.ModelError("not run by signoff: no " + ", ".join(f"$SIGNOFF_{name}" for name in absent))
            result = run(Path(env["DIR"]), env["HEADER"], env["NETLIST"], float(env["VDD"]))
        else:
            print(__doc__.split("\n\n")[1], file=sys.stderr)
            return 2
    except (model.ModelError, WaveformError, NotRotating) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

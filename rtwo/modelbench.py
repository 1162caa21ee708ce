"""Model bench: runs of the ring on the extracted segment, the model's fit and its check.

    python3 -m rtwo.modelbench              a command bench of signoff, one corner a call
    python3 -m rtwo.modelbench report DIR V the figures again from the tables in DIR, at vdd V

One deck reads the ring's small-signal resonance at its operating point at codes 15, 14, 13,
11 and 7, from a forward wave of currents into the sixteen amplifier nodes, as the amp bench
does. Three decks, side by side, run the oscillating ring from the forward preset of the other
ring benches: code 15 and code 8 at the corner's vdd, and code 8 at vdd + 20 mV. Each of those
is read once it has settled by the benches' rule, two consecutive 1 ns windows within 2 MHz.
The resonances give dC_i, code 15 gives C_fixed and the two runs of code 8 give k_push
(rtwo.model); code 8 at vdd is the transistor run that the model's code 8 is compared with.
Every frequency goes into runs.csv, the model's table into table.csv.

The segment must be the extracted one: the bench stops with a message when $SIGNOFF_NETLIST
holds rtwo_seg from its schematic or not at all.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model
from .post import NotRotating, settled, worst_settling
from .wave import WaveformError, load

ROOT = Path(__file__).resolve().parent.parent
CONDITIONS = [  # code, supply step from the corner's vdd (V), use in the model
    (15, 0.0, "fit"),
    (8, 0.0, "check"),
    (8, +0.02, "fit"),
]
AC_CODES = model.FIT_CODES
AC_SWEEP = (141, 11e9, 18e9)  # points, first and last frequency
WAVE_NODES = ["xb.xtop.a0p"] + [f"xb.xtop.xring.a{k}p" for k in range(1, 8)] + \
             ["xb.xtop.a0n"] + [f"xb.xtop.xring.a{k}n" for k in range(1, 8)]
EXTRACTED_MARK = "* rtwo_seg, extracted"


def run_length(vdd):
    """Length of each run at a corner's supply, in s, the tstop of benches/preset.spice.

    The runs settle from the preset within about 2.4 ns at slow and 1.0 ns at typical and fast
    on the drawn segment, and the rule then needs two 1 ns windows.
    """
    if vdd < 1.17:
        return 4.6e-9
    return 3.5e-9


def table_name(index):
    code, step, _ = CONDITIONS[index]
    return f"model_c{code}_{round(step * 1e3):+d}mv.txt"


def deck(header, netlist, vdd, indices=None):
    """A deck that runs the conditions of the given indices, all of them by default."""
    indices = list(range(len(CONDITIONS))) if indices is None else list(indices)
    lines = [
        "RTWO model bench: the ring oscillating at code 15, and at code 8 at vdd and vdd + 20 mV",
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


def ac_table_name(code):
    return f"model_ac_c{code}.txt"


def ac_deck(header, netlist, vdd):
    """A deck of the ring's small-signal response to a forward wave at each of AC_CODES."""
    points, first, last = AC_SWEEP
    lines = [
        "RTWO model bench: small-signal resonance of the ring at codes 15, 14, 13, 11 and 7",
        f".include {header}",
        f".include {netlist}",
    ]
    lines += [f".include {ROOT / part}" for part in
              ("netlist/rtwo_tl.spice", "netlist/rtwo_ring.spice", "netlist/rtwo_top.spice", "benches/fixture.spice")]
    lines += ["", f".param code={AC_CODES[0]}", "xb rtwo_bench vsup={vdd} code={code} kick=0"]
    lines += [f"iac{k} 0 {node} dc 0 ac 1u {-22.5 * k:g}" for k, node in enumerate(WAVE_NODES)]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    for code in AC_CODES:
        if code != AC_CODES[0]:
            lines += [f"alterparam code={code}", "reset"]
        lines += [f"ac lin {points} {first:g} {last:g}", "let wave = 0"]
        for k, node in enumerate(WAVE_NODES):
            turn = np.exp(1j * np.pi * k / 8)
            lines.append(f"let wave = wave + v({node})*({turn.real:.6f}) + j(v({node}))*({turn.imag:.6f})")
        lines += ["let wave_re = real(wave)", "let wave_im = imag(wave)", f"wrdata {ac_table_name(code)} wave_re wave_im"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_resonances(folder, vdd):
    """The ring's small-signal resonance at each of AC_CODES, as runs of the model."""
    runs = []
    for code in AC_CODES:
        try:
            table = load(folder / ac_table_name(code), scale="frequency")
            pole = measure.pole(table.time, table["wave_re"] + 1j * table["wave_im"])
        except WaveformError as error:
            raise WaveformError(f"resonance at code {code}: {error}") from None
        runs.append(model.Run(code, vdd, pole.imag / (2 * np.pi), "ac"))
    return runs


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


def figures(states, resonances, V0):
    runs = list(resonances) + [model.Run(state["code"], state["vdd_v"], state["freq"], state["use"]) for state in states]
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
    runs, fitted, result = figures(states, read_resonances(folder, vdd), vdd)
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
    # One deck a transient, side by side, so that the slow corner's runs take a third as long.
    decks = {"model_ac": ac_deck(header, netlist, vdd)}
    decks.update({f"model_{index}": deck(header, netlist, vdd, [index]) for index in range(len(CONDITIONS))})
    jobs = []
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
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

"""Design records on the extracted segment: the 16-code sweep, start-up over noise seeds and mismatch, reverse.

    python3 -m rtwo.records code [FOLDER]           post of one sweep run: the settled frequency
    python3 -m rtwo.records startup [FOLDER]        post of one start-up run
    python3 -m rtwo.records seeds                   command bench: the start-up deck with its own noise seed
    python3 -m rtwo.records job LOG -- COMMAND...   runs COMMAND into LOG and its CPU seconds into LOG.cpu
    python3 -m rtwo.records sweep DIR RST           table of `make sweep`, into RST and DIR/CORNER.csv
    python3 -m rtwo.records startup-seeds DIR RST
    python3 -m rtwo.records startup-mismatch DIR RST
    python3 -m rtwo.records reverse DIR RST

Every report writes its section of RST, failures included, and exits 1 when a run failed.
"""

import os
import re
import resource
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

from . import measure
from .post import AMP_NODES, MIN_FORWARD_DB, settled
from .wave import WaveformError, load

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED_MARK = "* rtwo_seg, extracted"
STARTUP_DECK = "benches/startup.sp"
END_WINDOW = 1e-9
TRIP_WINDOW = 0.2e-9
PROBE_DELAY = 1e-9  # after en, where the ring still holds only amplified noise
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
SIM_ERROR = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)


class RecordError(Exception):
    pass


# FIGURES OF ONE RUN

def code_figures(waves):
    """Settled frequency of one sweep run, by the benches' rule."""
    state = settled(waves)
    return {
        "f_ghz": state["freq"] / 1e9,
        "settle_ns": state["settle"] * 1e9,
        "drift_mhz": state["drift"] / 1e6,
        "forward_db": state["forward_db"],
    }


def startup_figures(waves):
    """Ready time, trip swing, and direction and least swing over the run's last nanosecond.

    The direction is given as measured, so that a ring that starts backward shows how far; the
    report judges it against MIN_FORWARD_DB.
    """
    supply = float(np.max(waves["vdd"]))
    enable = measure.crossings(waves.time, waves["en"], supply / 2)
    if enable.size == 0:
        raise WaveformError(f"{waves.source}: en never rises")
    ready = measure.crossings(waves.time, waves["ready"], supply / 2)
    ready = ready[ready > enable[0]]
    if ready.size == 0:
        span = (waves.time[-1] - enable[0]) * 1e9
        raise WaveformError(f"{waves.source}: ready never rises in the {span:.1f} ns after en")
    end = waves.window(waves.time[-1] - END_WINDOW, waves.time[-1])
    freq = measure.frequency(end.time, end["a0p"] - end["a0n"])
    phasors = np.array([measure.harmonics(end.time, end[name], freq, 1)[0] for name in AMP_NODES])
    trip = waves.window(ready[0] - TRIP_WINDOW, ready[0])
    probe = enable[0] + PROBE_DELAY
    early = np.interp(probe, waves.time, waves["a0p"] - waves["a0n"])
    return {
        "t_ready_ns": (ready[0] - enable[0]) * 1e9,
        "forward_db": measure.forward_ratio_db(phasors),
        "swing_min_v": float(min(np.ptp(end[name]) for name in AMP_NODES)),
        "trip_vpp": float(np.ptp(trip["a0p"])),
        "f_ghz": freq / 1e9,
        "a0_early_mv": float(early) * 1e3,
        "end_ns": waves.time[-1] * 1e9,
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def post(kind, folder):
    """A bench's post: figures of the table in folder, exit 1 where none can be read."""
    table, reader = {"code": ("sweep.txt", code_figures), "startup": ("startup.txt", startup_figures)}[kind]
    try:
        figures = reader(load(Path(folder) / table))
    except WaveformError as error:
        print(f"error: {error}")
        return 1
    print_figures(figures)
    return 0


# START-UP WITH ITS OWN NOISE SEED

def rooted(line):
    """A deck's line, with a relative .include made absolute from the project's root."""
    match = re.match(r"^\.include\s+(\S+)\s*$", line, flags=re.IGNORECASE)
    if match and not Path(match.group(1)).is_absolute():
        return f".include {ROOT / match.group(1)}"
    return line


def seeded_deck(seed, header, netlist, source=ROOT / STARTUP_DECK):
    """The start-up deck with the corner's header, the netlist and setseed ahead of its transient.

    The trrandom sources draw from the simulator's generator when the transient starts, so the
    seed set there gives each run its own noise; seed 1 repeats the deck as signoff runs it.
    """
    lines = Path(source).read_text().splitlines()
    if not lines or lines.count(".control") != 1:
        raise RecordError(f"{source}: no title line or not exactly one .control block")
    body = []
    for line in map(rooted, lines[1:]):
        body.append(line)
        if line.strip() == ".control":
            body.append(f"setseed {seed}")
    head = [f"{lines[0]}, noise seed {seed}", f".include {header}", f".include {netlist}"]
    return "\n".join(head + body) + "\n"


def simulation_error(log_text):
    match = SIM_ERROR.search(log_text)
    return match.group(0).strip() if match else None


def seeds():
    env = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "NOISE_SEED")}
    absent = [name for name, value in env.items() if not value]
    if absent:
        raise RecordError("not run by signoff with --at noise_seed=N: no " + ", ".join(f"$SIGNOFF_{name}" for name in absent))
    seed = float(env["NOISE_SEED"])
    if seed != int(seed) or seed < 1:
        raise RecordError(f"noise seed {env['NOISE_SEED']} is not a whole number from 1")
    netlist = Path(env["NETLIST"])
    if EXTRACTED_MARK not in (netlist.read_text() if netlist.is_file() else ""):
        raise RecordError(f"{netlist}: no extracted rtwo_seg; these records are of the drawn segment only")
    folder = Path(env["DIR"])
    (folder / "startup.sp").write_text(seeded_deck(int(seed), env["HEADER"], netlist))
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    problem = simulation_error((folder / "ngspice.log").read_text())
    if done.returncode != 0 or problem:
        raise RecordError(f"ngspice exited with {done.returncode} ({problem or 'no message'}), see {folder / 'ngspice.log'}")
    print(f"noise_seed = {int(seed)}")
    print_figures(startup_figures(load(folder / "startup.txt")))
    return 0


# CPU TIME OF A JOB

def job(log, command):
    """Run command with its output in log, the command in log.cmd and its CPU seconds, children included, in log.cpu."""
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    Path(f"{log}.cmd").write_text(" ".join(command) + "\n")
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    Path(f"{log}.cpu").write_text(f"{seconds:.1f}\n")
    return done.returncode


# READING THE RUNS

CORNERS = ("tt", "slow", "fast")
CODES = range(16)
NOISE_SEEDS = range(1, 9)  # NOISE_SEEDS of records/records.mk
MISMATCH_DRAWS = range(5)  # MISMATCH_DRAWS of records/records.mk
DRAW_SAMPLES = 2
READY_MAX_NS = 20.0  # ready_time row, at slow
REVERSE_MIN_DB = 20.0  # reverse_recovery row
SWEEP_FIGURES = ("f_ghz", "settle_ns", "drift_mhz")
STARTUP_FIGURES = ("t_ready_ns", "forward_db", "swing_min_v", "trip_vpp", "a0_early_mv")


def read_figures(path, needed=()):
    """The 'name = value' lines of a log, which must hold every needed figure."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no log")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in needed if name not in figures]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    bad = [name for name in needed if not np.isfinite(figures[name])]
    if bad:
        raise RecordError(f"{path}: {', '.join(bad)} not finite")
    return figures


def run_folder(out, bench):
    """The one run folder that signoff sim made for a bench under out."""
    folders = sorted(path for path in (Path(out) / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise RecordError(f"{out}: {len(folders)} run folders of {bench}, expected one")
    return folders[0]


def check_extracted(folder):
    cells = Path(folder) / "cells.spice"
    if EXTRACTED_MARK not in (cells.read_text() if cells.is_file() else ""):
        raise RecordError(f"{cells}: rtwo_seg is not the extracted one")


def failure_text(log, error):
    """What a failed run says: signoff's own failure line from its job log, else the error found here."""
    log = Path(log)
    first = log.read_text().splitlines()[:1] if log.is_file() else []
    text = first[0].strip() if first and ("exited with" in first[0] or "error" in first[0].lower()) else str(error)
    return text.replace(f"{ROOT}/", "")


def read_run(out, bench, log_name, needed):
    """Figures of one signoff run under out, or RecordError with its failure."""
    folder = run_folder(out, bench)
    check_extracted(folder)
    return read_figures(folder / log_name, needed)


def attempt(reader, job_log):
    """(figures, None) of a run that could be read, else (None, its failure)."""
    try:
        return reader(), None
    except (RecordError, WaveformError, ValueError) as error:
        return None, failure_text(job_log, error)


def cpu_seconds(folder):
    """CPU seconds of every job under folder, and how many jobs wrote none.

    Job logs lie in folder or one level down; deeper .log.cmd files are signoff's own.
    """
    def files(suffix):
        return {path.with_suffix("") for pattern in (f"*{suffix}", f"*/*{suffix}") for path in Path(folder).glob(pattern)}
    cpus, commands = files(".log.cpu"), files(".log.cmd")
    total, missing = 0.0, 0
    for log in cpus | commands:
        try:
            total += float(Path(f"{log}.cpu").read_text())
        except (OSError, ValueError):
            missing += 1
    return total, missing, len(cpus | commands)


def cpu_sentence(folder):
    total, missing, jobs = cpu_seconds(folder)
    if jobs == 0:
        return "No job wrote its CPU time."
    text = f"The {jobs - missing} jobs took {total:.0f} s of CPU ({total / 3600:.2f} core-hours), simulator and reading together."
    if missing:
        text += f" The CPU time of {missing} more, which wrote none, is not counted."
    return text


def example_command(folder, pattern):
    commands = sorted(Path(folder).glob(pattern))
    return commands[0].read_text().strip() if commands else "none recorded"


def read_model_table(path):
    """The model bench's table.csv: the model's frequency of each code 0 to 15, in Hz."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no model table")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].replace(" ", "") != "code,freq_hz":
        raise RecordError(f"{path}: header is not code,freq_hz")
    table = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            code, freq = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise RecordError(f"{path}:{number}: {line!r} is not a code and a frequency") from None
        if len(fields) != 2 or not (np.isfinite(freq) and freq > 0):
            raise RecordError(f"{path}:{number}: {line!r} is not a code and a positive frequency")
        table[code] = freq
    if sorted(table) != list(CODES):
        raise RecordError(f"{path}: codes {sorted(table)}, not 0 to 15")
    return [table[code] for code in CODES]


# DOCUMENT

SECTIONS = ("Code sweep on the extracted segment", "Start-up over noise seeds", "Start-up over mismatch at slow",
            "Recovery from a backward wave")


def write_section(path, title, body, order=()):
    """Put a section with this title into an RST file, in place of its old text or else as a new one.

    Sections are those underlined with '-'. A new section goes ahead of the first one that comes
    after it in order, else at the end. The text above the first section and every other section
    stay as they are.
    """
    path = Path(path)
    lines = path.read_text().splitlines() if path.is_file() else []
    heads = [index for index in range(len(lines) - 1)
             if lines[index].strip() and set(lines[index + 1].strip()) == {"-"}
             and len(lines[index + 1].strip()) >= len(lines[index].strip())]
    section = [title, "-" * len(title), ""] + body.rstrip("\n").splitlines() + [""]
    mine = [index for index in heads if lines[index].strip() == title]
    later = list(order)[list(order).index(title) + 1:] if title in order else []
    following = [index for index in heads if lines[index].strip() in later]
    if mine:
        start = mine[0]
        after = [index for index in heads if index > start]
        lines = lines[:start] + section + lines[after[0] if after else len(lines):]
    elif following:
        lines = lines[:following[0]] + section + lines[following[0]:]
    else:
        while lines and not lines[-1].strip():
            lines.pop()
        lines = lines + ([""] if lines else []) + section
    path.write_text("\n".join(lines).rstrip("\n") + "\n")


def prose(text):
    return textwrap.fill(text, 100, break_long_words=False, break_on_hyphens=False)


def literal(rows):
    return "::\n\n" + "\n".join("    " + row for row in rows) + "\n"


def table(header, rows):
    return [f"| {' | '.join(header)} |", "|" + "---|" * len(header)] + [f"| {' | '.join(row)} |" for row in rows]


def failures_text(failures):
    if not failures:
        return ""
    return "Failed runs:\n\n" + "\n".join(textwrap.fill(f"- {name}: {text}", 100, subsequent_indent="  ",
                                                          break_long_words=False, break_on_hyphens=False)
                                            for name, text in failures) + "\n"


def number(value, digits):
    return "failed" if value is None else f"{value:.{digits}f}"


def signed(value, digits):
    return "failed" if value is None else f"{round(value, digits) + 0.0:+.{digits}f}"  # no -0.00


# SWEEP

def sweep_steps(freqs):
    """Step of each code from the one below, None where either run failed."""
    return [None] + [None if low is None or high is None else high - low for low, high in zip(freqs[:-1], freqs[1:])]


def worst(values, key=abs):
    """The value of largest key among those that were measured, or None."""
    measured = [value for value in values if value is not None]
    return max(measured, key=key) if measured else None


def sweep_corner(folder, corner):
    """The corner's transistor and model frequencies, failures, and worst settling."""
    failures, freqs, settles = [], [], []
    for code in CODES:
        out = folder / corner / str(code)
        figures, failure = attempt(lambda: read_run(out, "code", "post.log", SWEEP_FIGURES), f"{out}.log")
        if failure:
            failures.append((f"{corner} code {code}", failure))
        freqs.append(None if figures is None else figures["f_ghz"] * 1e9)
        settles.append(None if figures is None else figures["settle_ns"])
    out = folder / corner / "model"
    model_freqs, failure = attempt(lambda: read_model_table(run_folder(out, "model") / "table.csv"), f"{out}.log")
    if failure:
        failures.append((f"{corner} model", failure))
        model_freqs = [None] * len(CODES)
    return freqs, model_freqs, settles, failures


def sweep_rows(freqs, model_freqs):
    rows = []
    steps, model_steps = sweep_steps(freqs), sweep_steps(model_freqs)
    for code in CODES:
        freq, model_freq = freqs[code], model_freqs[code]
        error = None if freq is None or model_freq is None else (model_freq - freq) / freq * 100
        rows.append([str(code), number(freq and freq / 1e9, 3), number(model_freq and model_freq / 1e9, 3),
                     signed(error, 2), "" if code == 0 else signed(steps[code] and steps[code] / 1e6, 0),
                     "" if code == 0 else signed(model_steps[code] and model_steps[code] / 1e6, 0)])
    return rows


def write_csv(path, freqs, model_freqs):
    def field(value):
        return "nan" if value is None else f"{value:.1f}"
    lines = ["code,freq_hz,model_hz"] + [f"{code},{field(freqs[code])},{field(model_freqs[code])}" for code in CODES]
    Path(path).write_text("\n".join(lines) + "\n")


def earlier_attempts(folder):
    """First log lines of runs that were repeated: CORNER/NAME-first.log beside CORNER/NAME.log."""
    attempts = []
    for corner in CORNERS:
        for log in sorted((Path(folder) / corner).glob("*-first.log")):
            lines = log.read_text().splitlines()
            attempts.append((f"{corner} {log.name[:-len('-first.log')]}", lines[0].strip() if lines else "empty log"))
    return attempts


def sweep_report(folder, rst, command="make sweep"):
    folder = Path(folder)
    parts, summary, failures = [], [], []
    for corner in CORNERS:
        freqs, model_freqs, settles, lost = sweep_corner(folder, corner)
        failures += lost
        write_csv(folder / f"{corner}.csv", freqs, model_freqs)
        rows = sweep_rows(freqs, model_freqs)
        parts.append(f"{corner}, extracted segment:\n\n" + literal(table(
            ["Code", "Transistors GHz", "Model GHz", "Error %", "Step MHz", "Model step MHz"], rows)))
        errors = [None if f is None or m is None else (m - f) / f * 100 for f, m in zip(freqs, model_freqs)]
        steps = [step for step in sweep_steps(freqs)[1:] if step is not None]
        summary.append([corner, signed(worst(errors), 2),
                        number(min(steps) / 1e6 if steps else None, 0), number(max(steps) / 1e6 if steps else None, 0),
                        number(worst(settles), 1), str(len(lost))])
    text = [
        prose(f"``{command}`` runs every code from 0 to 15 at tt, slow and fast on the extracted segment, one "
              "run a code from the forward preset of the ring benches and as long as they are (``records/sweep.sp``, "
              "tstop of ``benches/preset.spice``). Each frequency is read by the benches' settle rule, two "
              "consecutive 1 ns windows within 2 MHz. The model's table comes from the model bench at the same "
              "corner (``rtwo.modelbench``, fitted to the extracted segment), and the error is the model's less the "
              "transistors', over the transistors'. A step is a code's frequency less that of the code below. A "
              f"code run is ``{example_command(folder, '*/[0-9]*.log.cmd')}``, a model run "
              f"``{example_command(folder, '*/model.log.cmd')}``. " + cpu_sentence(folder)),
        "",
        "Summary, extracted segment:",
        "",
        literal(table(["Corner", "Worst error %", "Least step MHz", "Largest step MHz", "Latest settling ns", "Failed runs"],
                      summary)),
    ]
    text += parts
    text.append(failures_text(failures))
    earlier = earlier_attempts(folder)
    if earlier:
        text.append("Earlier runs, replaced by those above:\n\n" + "\n".join(
            textwrap.fill(f"- {name}: {line}", 100, subsequent_indent="  ", break_long_words=False,
                          break_on_hyphens=False) for name, line in earlier) + "\n")
    text.append(prose(f"The frequencies are also in ``{folder}/CORNER.csv`` (code, freq_hz, model_hz)."))
    write_section(rst, "Code sweep on the extracted segment", "\n".join(text), SECTIONS)
    return 1 if failures else 0


# START-UP

def startup_status(figures):
    """Every way in which a start-up run misses: late ready or a wave that is not forward."""
    misses = []
    if figures["t_ready_ns"] > READY_MAX_NS:
        misses.append("late")
    if figures["forward_db"] < MIN_FORWARD_DB:
        misses.append("backward" if figures["forward_db"] < 0 else "not forward")
    return ", ".join(misses) or "met"


def startup_row(label, figures):
    return [label, number(figures["t_ready_ns"], 2), number(figures["forward_db"], 1),
            number(figures["swing_min_v"], 3), number(figures["trip_vpp"], 3),
            f"{figures['a0_early_mv']:+.4f}", startup_status(figures)]


STARTUP_HEADER = ["Run", "Ready ns", "Forward dB", "Least swing V", "Swing at trip V", "a0 at 1 ns mV", "Status"]


def startup_summary(results):
    """Worst ready time, direction and swings over the runs that could be read."""
    read = [figures for _, figures in results if figures is not None]
    if not read:
        return "No run could be read."
    latest = worst([figures["t_ready_ns"] for figures in read], key=lambda value: value)
    weakest = worst([figures["forward_db"] for figures in read], key=lambda value: -value)
    least = worst([figures["swing_min_v"] for figures in read], key=lambda value: -value)
    trips = [figures["trip_vpp"] for figures in read]
    misses = sum(startup_status(figures) != "met" for figures in read)
    return (f"Over the {len(read)} runs read, ready rises {latest:.2f} ns after en at the latest against "
            f"{READY_MAX_NS:g} ns, the direction is {weakest:.1f} dB forward at the least, the least swing is "
            f"{least:.3f} V and the swing at segment 0 when ready rises lies between {min(trips):.3f} and "
            f"{max(trips):.3f} V. {misses} of them miss.")


def same_waveforms(results):
    """Pairs of runs whose noise response at 1 ns after en is exactly equal."""
    seen, pairs = {}, []
    for label, figures in results:
        if figures is None:
            continue
        key = round(figures["a0_early_mv"], 9)
        if key in seen:
            pairs.append((seen[key], label))
        seen.setdefault(key, label)
    return pairs


def startup_seeds_report(folder, rst, command="make startup-seeds"):
    folder = Path(folder)
    results, failures = [], []
    for seed in NOISE_SEEDS:
        out = folder / f"seed{seed}"
        figures, failure = attempt(lambda: read_run(out, "seeds", "command.log", STARTUP_FIGURES), f"{out}.log")
        if failure:
            failures.append((f"seed {seed}", failure))
        results.append((f"seed {seed}", figures))
    for first, second in same_waveforms(results):
        failures.append((second, f"the same waveform as {first}, so its seed did not take"))
    rows = [startup_row(label, figures) if figures else [label] + ["failed"] * (len(STARTUP_HEADER) - 1)
            for label, figures in results]
    text = [
        prose(f"``{command}`` starts the ring from power-down at slow (code 0, en released at 0.2 ns, the seeded "
        "noise current of ``benches/startup.sp``) on the extracted segment, once for each of eight noise seeds. "
        "signoff refuses ``setseed`` in a deck, so a command bench (``rtwo.records seeds``) writes the start-up "
        "deck with ``setseed N`` ahead of its transient, and the trrandom sources draw from that seed when the "
        "transient starts. Seed 1 repeats the start-up bench as signoff runs it. The noise response of "
        "segment 0 (a0p less a0n) 1 ns after en shows that every seed gives its own waveform. A run is "
        f"``{example_command(folder, 'seed*.log.cmd')}``. " + cpu_sentence(folder)),
        "",
        prose("Ready is read where it rises through vdd/2 after en does. The direction (forward over backward "
        "wave), the frequency and the least swing of the 16 amplifier nodes are read over the last "
        "nanosecond of the 21.5 ns run, and the swing at trip is the peak-to-peak of a0p in the 0.2 ns "
        f"before ready rises. The sign-off row for the ready time is {READY_MAX_NS:g} ns at slow, and the "
        f"direction must be at least {MIN_FORWARD_DB:g} dB forward."),
        "",
        "Slow, extracted segment:",
        "",
        literal(table(STARTUP_HEADER, rows)),
        prose(startup_summary(results)),
        "",
        failures_text(failures),
    ]
    write_section(rst, "Start-up over noise seeds", "\n".join(text), SECTIONS)
    return 1 if failures else 0


def check_mismatch(folder, corner="slow"):
    deck = Path(folder) / "run.sp"
    text = deck.read_text() if deck.is_file() else ""
    if "mos_ss_mismatch" not in text:
        raise RecordError(f"{deck}: not simulated with the kit's mismatch models at {corner}")


def mismatch_samples():
    """Job folder and sample number of each mismatch sample: signoff numbers draw N's from 10000 N + 1."""
    return [(f"draw{draw}", 10000 * draw + index) for draw in MISMATCH_DRAWS for index in range(1, DRAW_SAMPLES + 1)]


def mismatch_run(out, sample):
    folder = Path(out) / "spec" / "mismatch" / f"slow_sample_{sample}"
    if not folder.is_dir():
        raise RecordError(f"{folder}: no run")
    check_extracted(folder)
    check_mismatch(folder)
    return read_figures(folder / "post.log", STARTUP_FIGURES)


def startup_mismatch_report(folder, rst, command="make startup-mismatch"):
    folder = Path(folder)
    results, failures = [], []
    for job, sample in mismatch_samples():
        figures, failure = attempt(lambda: mismatch_run(folder / job, sample), folder / f"{job}.log")
        if failure:
            failures.append((f"sample {sample}", failure))
        results.append((f"sample {sample}", figures))
    rows = [startup_row(label, figures) if figures else [label] + ["failed"] * (len(STARTUP_HEADER) - 1)
            for label, figures in results]
    text = [
        prose(f"``{command}`` runs the start-up bench (``benches/startup.sp``) at slow on the extracted segment "
              f"over {len(results)} mismatch samples. signoff draws mismatch at slow where a row asks for samples "
              "there, so ``records/startup.toml`` holds one such row on the ready time, and each sample's deck "
              "reads the kit's ss mismatch models (mos_ss_mismatch, res_wcs_mismatch, cap_wcs_mismatch) with the "
              "sample's number as its seed. signoff draws no fewer than two samples a run, so the samples are "
              "five draws of two (``--seed N`` numbers draw N's samples from 10000 N + 1). The noise current "
              "draws from the same seed, so each sample also has its own noise. A draw is "
              f"``{example_command(folder, 'draw*.log.cmd')}``. " + cpu_sentence(folder)),
        "",
        prose("The figures are read as for the noise seeds above. The swing at trip is the detector's trip "
              "amplitude, the single-ended swing at segment 0 when ready rises."),
        "",
        "Slow, mismatch, extracted segment:",
        "",
        literal(table(STARTUP_HEADER, rows)),
        prose(startup_summary(results)),
        "",
        failures_text(failures),
    ]
    write_section(rst, "Start-up over mismatch at slow", "\n".join(text), SECTIONS)
    return 1 if failures else 0


# REVERSE

def reverse_report(folder, rst, command="make reverse-record"):
    folder = Path(folder)
    rows, failures = [], []
    for corner in CORNERS:
        run = folder / corner
        try:
            check_extracted(run)
            figures = read_figures(run / "post.log", ("forward_db", "f_ghz"))
        except RecordError as error:
            failures.append((corner, str(error)))
            rows.append([corner, "failed", "failed", "failed"])
            continue
        status = "met" if figures["forward_db"] >= REVERSE_MIN_DB else "missed"
        rows.append([corner, number(figures["forward_db"], 1), number(figures["f_ghz"], 3), status])
    text = [
        prose(f"``{command}`` restates the reverse bench of the sign-off configuration from its run folder "
        f"``{folder}``. The ring at code 0 is preset backward with twice the usual kick, and the direction "
        "(forward over backward wave) and frequency are read over the last nanosecond of the 2.5 ns run. "
        f"The row asks for at least {REVERSE_MIN_DB:g} dB."),
        "",
        "Extracted segment:",
        "",
        literal(table(["Corner", "Forward dB", "Frequency GHz", "Status"], rows)),
        failures_text(failures),
    ]
    write_section(rst, "Recovery from a backward wave", "\n".join(text), SECTIONS)
    return 1 if failures else 0


REPORTS = {
    "sweep": sweep_report,
    "startup-seeds": startup_seeds_report,
    "startup-mismatch": startup_mismatch_report,
    "reverse": reverse_report,
}


def main(argv):
    try:
        if len(argv) in (1, 2) and argv[0] in ("code", "startup"):
            return post(argv[0], argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "."))
        if argv == ["seeds"]:
            return seeds()
        if len(argv) >= 4 and argv[0] == "job" and argv[2] == "--":
            return job(argv[1], argv[3:])
        if len(argv) in (3, 4) and argv[0] in REPORTS:
            return REPORTS[argv[0]](Path(argv[1]), Path(argv[2]), *argv[3:])
    except (RecordError, WaveformError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(__doc__.split("\n\n")[1], file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

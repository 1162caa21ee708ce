"""Plots for the datasheet, from the tables that the sign-off benches and the records write.

    python3 -m rtwo.plots tuning SWEEP_FOLDER OUT.png [--segment extracted|schematic]
    python3 -m rtwo.plots startup TABLE OUT.png
    python3 -m rtwo.plots taps TABLE OUT.png
    python3 -m rtwo.plots pushing FOLDER OUT.png

A sign-off table lies in RUN/spec/BENCH/CORNER, whose cells.spice tells whether the run simulated
the extracted segment or its schematic. Every plot names its run and that source in its caption.
A missing or unreadable table stops the plot with a message and writes no file.
"""

import csv
import io
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, post
from .wave import WaveformError, load

WIDTH_IN = 8.0
DPI = 100  # 800 px wide
COLOURS = 128
CORNERS = ("tt", "slow", "fast")
CORNER_COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
SWEEP_COLUMNS = ("code", "freq_hz", "model_hz")
CODES = tuple(range(16))
TAP_WINDOW = 0.2e-9
PHASE_WINDOW = 1e-9
EXTRACTED_MARK = "* rtwo_seg, extracted"
SEGMENT_SOURCES = {"extracted": "extracted segment", "schematic": "schematic segment"}


class PlotError(WaveformError):
    pass


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8})
    return plt


def _save(figure, out, caption, **layout):
    """Caption, layout and a PNG of at most COLOURS colours, which keeps dense waveforms small."""
    from PIL import Image

    figure.text(0.01, 0.005, caption, fontsize=8, ha="left", va="bottom", color="0.25")
    bottom = (0.15 * (caption.count("\n") + 1) + 0.05) / figure.get_figheight()
    figure.tight_layout(rect=(0, bottom, 1, 1), **layout)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    image = Image.open(buffer).convert("RGB").quantize(colors=COLOURS, method=Image.Quantize.MEDIANCUT)
    image.save(out, format="PNG", optimize=True)


# SOURCES OF THE TABLES

def segment_source(cells):
    """'extracted segment' or 'schematic segment', from the cells.spice of one sign-off run."""
    cells = Path(cells)
    try:
        text = cells.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {cells}: {error.strerror}, so the segment is unknown") from None
    if EXTRACTED_MARK in text:
        return SEGMENT_SOURCES["extracted"]
    if re.search(r"^\.subckt\s+rtwo_seg\s", text, re.MULTILINE | re.IGNORECASE):
        return SEGMENT_SOURCES["schematic"]
    raise PlotError(f"{cells}: no rtwo_seg in the run's cells")


def run_name(path):
    """A run folder as the project names it, from its build folder on."""
    parts = Path(path).resolve().parts
    if "build" in parts:
        start = len(parts) - 1 - parts[::-1].index("build")
        return str(Path(*parts[start:]))
    return str(Path(path))


def corner_conditions(folder):
    """Process, supply (V) and temperature (C) of a sign-off bench folder, from its run.sp."""
    path = Path(folder) / "run.sp"
    try:
        first = path.read_text().splitlines()[0]
    except (OSError, IndexError):
        raise PlotError(f"cannot read the corner from {path}") from None
    match = re.match(r"\*\s*run at (\w+), ([-\d.]+) V, ([-\d.]+) C", first)
    if not match:
        raise PlotError(f"{path}: first line does not give the corner")
    return match.group(1), float(match.group(2)), float(match.group(3))


def signoff_caption(folder):
    """Run, bench, corner and segment of a table in RUN/spec/BENCH/CORNER."""
    folder = Path(folder).resolve()
    source = segment_source(folder / "cells.spice")
    process, supply, temperature = corner_conditions(folder)
    corner = f"{folder.name} ({process}, {supply:g} V, {temperature:g} C)"
    return f"Sign-off run {run_name(folder.parents[2])}, {folder.parent.name} bench, {corner}, {source}"


# TUNING

def read_sweep(path):
    """Rows of one corner's sweep table as arrays of code, transistor and model frequency.

    A run that failed is written as nan and stays a gap in the plot.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no sweep table")
    with open(path, newline="") as stream:
        rows = [row for row in csv.reader(stream) if row]
    if not rows or tuple(name.strip() for name in rows[0]) != SWEEP_COLUMNS:
        raise PlotError(f"{path}: header is not {','.join(SWEEP_COLUMNS)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            code, freq, model_freq = (float(field) for field in row)
        except ValueError:
            raise PlotError(f"{path}:{number}: {row} is not three numbers") from None
        if not all(math.isnan(value) or (math.isfinite(value) and value > 0) for value in (freq, model_freq)):
            raise PlotError(f"{path}:{number}: frequency is neither a positive number nor nan")
        values.append((code, freq, model_freq))
    table = np.array(values).reshape(-1, 3)
    table = table[np.argsort(table[:, 0])]
    if tuple(table[:, 0]) != CODES:
        raise PlotError(f"{path}: codes are not 0 to 15, each once")
    return table[:, 0].astype(int), table[:, 1], table[:, 2]


def gaps(tables):
    """Words for the codes that have no transistor or no model frequency, corner by corner."""
    words = []
    for corner, (codes, freq, model_freq) in tables.items():
        for kind, values in (("transistor run", freq), ("model value", model_freq)):
            missing = codes[np.isnan(values)]
            if missing.size == codes.size:
                words.append(f"no {kind} at {corner}")
            elif missing.size:
                words.append(f"no {kind} at {corner} for code {', '.join(map(str, missing))}")
    return words


def sweep_source(folder):
    """The segment of a sweep's transistor runs, from the cells.spice files under its folder."""
    sources = {segment_source(cells) for cells in sorted(Path(folder).rglob("cells.spice"))}
    if len(sources) != 1:
        found = "no cells.spice" if not sources else "both segments"
        raise PlotError(f"{folder}: {found} under the sweep, so give its segment with --segment")
    return sources.pop()


def tuning(folder, out, segment=None):
    folder = Path(folder)
    tables = {corner: read_sweep(folder / f"{corner}.csv") for corner in CORNERS}
    if all(np.isnan(table[1]).all() and np.isnan(table[2]).all() for table in tables.values()):
        raise PlotError(f"{folder}: every run of the sweep failed")
    source = SEGMENT_SOURCES[segment] if segment else sweep_source(folder)

    plt = _pyplot()
    figure, (axis, error_axis) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.6), sharex=True,
                                              gridspec_kw={"height_ratios": (3, 1.2)})
    for corner, (codes, freq, model_freq) in tables.items():
        colour = CORNER_COLOURS[corner]
        if not np.isnan(freq).all():
            axis.plot(codes, freq / 1e9, "o", color=colour, ms=5, mfc="none", label=f"{corner}, transistors")
        if not np.isnan(model_freq).all():
            axis.plot(codes, model_freq / 1e9, "-", color=colour, lw=1, label=f"{corner}, model")
        error_axis.plot(codes, (model_freq - freq) / 1e6, ".-", color=colour, lw=0.8, label=corner)
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Oscillation frequency against tuning code")
    axis.legend(ncol=3, loc="upper left")
    error_axis.axhline(0, color="0.5", lw=0.6)
    error_axis.set_ylabel("model error (MHz)")
    error_axis.set_xlabel("tuning code b3..b0")
    error_axis.set_xticks(CODES)
    for each in (axis, error_axis):
        each.grid(alpha=0.3)
    caption = f"Record sweep {run_name(folder)}: markers from transistor runs on the {source}, lines from the model"
    _save(figure, out, "\n".join([caption] + gaps(tables)))
    plt.close(figure)


# START-UP

def startup(table, out):
    waves = load(table)
    caption = signoff_caption(Path(table).parent)
    missing = [name for name in ("en", "ready", "a0p", "a0n", "tap0", "tap2", "vdd") if name not in waves]
    if missing:
        raise PlotError(f"{table}: no column {', '.join(missing)}")
    supply = float(np.max(waves["vdd"]))
    enable = measure.crossings(waves.time, waves["en"], supply / 2)
    ready = measure.crossings(waves.time, waves["ready"], supply / 2)
    ready = ready[ready > enable[0]] if enable.size else ready[:0]

    plt = _pyplot()
    time = waves.time * 1e9
    figure, axes = plt.subplots(3, 1, figsize=(WIDTH_IN, 6.0), sharex=True)
    axes[0].plot(time, waves["en"], label="en")
    axes[0].plot(time, waves["ready"], label="ready")
    axes[1].plot(time, waves["a0p"], lw=0.3, label="segment 0, P")
    axes[1].plot(time, waves["a0n"], lw=0.3, alpha=0.7, label="segment 0, N")
    axes[2].plot(time, waves["tap0"], lw=0.3, label="tap0")
    axes[2].plot(time, waves["tap2"], lw=0.3, alpha=0.7, label="tap2")
    for axis in axes:
        for edge in (*enable[:1], *ready[:1]):
            axis.axvline(edge * 1e9, color="0.4", lw=0.7, ls="--")
        axis.set_ylabel("voltage (V)")
        for line in axis.legend(loc="upper left").get_lines():
            line.set_linewidth(1.5)
            line.set_alpha(1)
        axis.grid(alpha=0.3)
    axes[2].set_xlabel("time (ns)")
    axes[2].set_xlim(time[0], time[-1])
    if enable.size and ready.size:
        title = f"Start-up from power-down: ready {(ready[0] - enable[0]) * 1e9:.1f} ns after en"
    elif enable.size:
        title = "Start-up from power-down: ready does not rise"
    else:
        title = "Start-up from power-down: en does not rise"
    axes[0].set_title(title)
    _save(figure, out, caption)
    plt.close(figure)


# TAPS

def taps(table, out):
    waves = load(table)
    caption = signoff_caption(Path(table).parent)
    end = waves.time[-1]
    state = post.ring_state(waves, end - PHASE_WINDOW, end)
    part = waves.window(end - TAP_WINDOW, end)
    behind = np.roll(state["lags"], 1)  # tap k behind tap k-1
    supply = float(np.mean(part["vdd"]))

    # Rising edges: tap0's first that leaves room for the seven after it, then each tap's next one.
    period = 1.0 / state["freq"]
    first = measure.crossings(part.time, part[post.TAPS[0]], supply / 2)
    first = first[first < part.time[-1] - period]
    edges = []
    if first.size:
        edges.append(first[0])
        for name in post.TAPS[1:]:
            rising = measure.crossings(part.time, part[name], supply / 2)
            later = rising[rising > edges[-1] - period / 16]
            if not later.size:
                break
            edges.append(later[0])

    plt = _pyplot()
    from matplotlib.patches import ConnectionPatch
    figure, axes = plt.subplots(len(post.TAPS), 1, figsize=(WIDTH_IN, 7.0), sharex=True)
    time = part.time * 1e9
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.85, len(post.TAPS)))
    for index, (axis, name) in enumerate(zip(axes, post.TAPS)):
        axis.plot(time, part[name], color=colours[index], lw=1.2)
        axis.axhline(supply / 2, color="0.75", lw=0.5, zorder=0)
        axis.set_ylim(-0.1 * supply, 1.1 * supply)
        axis.set_yticks([0, supply / 2, supply], ["0", f"{supply / 2:.1f}", f"{supply:.1f}"], fontsize=7)
        axis.set_ylabel(name, rotation=0, ha="right", va="center")
        axis.grid(axis="x", alpha=0.3)
        words = "reference" if index == 0 else f"{behind[index]:.1f} deg after tap{index - 1}"
        axis.text(1.01, 0.5, words, transform=axis.transAxes, fontsize=8, va="center")
    for index, edge in enumerate(edges):
        axes[index].plot(edge * 1e9, supply / 2, "o", color="tab:red", ms=4, zorder=3)
        if index:
            figure.add_artist(ConnectionPatch((edges[index - 1] * 1e9, supply / 2), (edge * 1e9, supply / 2),
                                              "data", "data", axesA=axes[index - 1], axesB=axes[index],
                                              color="tab:red", lw=0.8, ls="--"))
    axes[-1].set_xlabel("time (ns)")
    axes[-1].set_xlim(time[0], time[-1])
    figure.supylabel("voltage (V)", fontsize=9)
    figure.suptitle(f"Tap outputs at {state['freq'] / 1e9:.3f} GHz, rising edges marked: "
                    f"worst spacing error {state['spacing_err']:.2f} deg from 45 deg", fontsize=10)
    code = re.search(r"_c(\d+)\.txt$", str(table))
    caption += (f", code {code.group(1)}" if code else "") + f", last {TAP_WINDOW * 1e9:g} ns"
    _save(figure, out, caption, h_pad=0.2)
    plt.close(figure)


# PUSHING

def pushing(folder, out):
    folder = Path(folder)
    caption = signoff_caption(folder)
    places = {"stub": "banks on stubs", "amp": "banks at amplifiers"}
    results = {}
    for place in places:
        high, low = post.paired(load(folder / f"push_{place}_hi.txt"), load(folder / f"push_{place}_lo.txt"))
        angles = [measure.theta2(state["part"].time, state["part"]["a0p"], state["freq"]) for state in (high, low)]
        results[place] = {"freq": (high["freq"], low["freq"]), "theta2": angles,
                          "push": (high["freq"] - low["freq"]) / post.PUSH_STEP_V / 1e6}

    plt = _pyplot()
    figure, (axis, angle_axis) = plt.subplots(1, 2, figsize=(WIDTH_IN, 4.2), gridspec_kw={"width_ratios": (3, 2)})
    supplies = corner_conditions(folder)[1] + np.array([1, -1]) * post.PUSH_STEP_V / 2
    for (place, words), colour in zip(places.items(), ("tab:blue", "tab:orange")):
        result = results[place]
        axis.plot(supplies, np.array(result["freq"]) / 1e9, "o-", color=colour,
                  label=f"{words}: {result['push']:+.0f} MHz/V")
    axis.set_xlabel("supply at the source (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_xticks(supplies)
    axis.ticklabel_format(axis="y", useOffset=False)
    axis.yaxis.set_major_formatter(plt.FormatStrFormatter("%.3f"))
    axis.set_title("Pushing at code 8")
    axis.legend(loc="upper left")
    axis.grid(alpha=0.3)

    positions = np.arange(len(places))
    for offset, index, shade in ((-0.18, 1, "0.7"), (0.18, 0, "0.35")):
        angles = [results[place]["theta2"][index] for place in places]
        bars = angle_axis.bar(positions + offset, angles, width=0.34, label=f"{supplies[index]:.2f} V", color=shade)
        angle_axis.bar_label(bars, fmt="%.1f", fontsize=7)
    angle_axis.set_xticks(positions, ["on stubs", "at amplifiers"])
    lowest = 0 if min(min(result["theta2"]) for result in results.values()) >= 0 else -180
    angle_axis.set_ylim(lowest - 20 * (lowest < 0), 200)
    angle_axis.set_yticks(range(lowest, 181, 45))
    angle_axis.set_ylabel("theta2 (deg)")
    angle_axis.set_title("Second harmonic phase at a0p")
    angle_axis.legend(loc="lower right")
    angle_axis.grid(axis="y", alpha=0.3)
    _save(figure, out, caption)
    plt.close(figure)


PLOTS = {"tuning": tuning, "startup": startup, "taps": taps, "pushing": pushing}


def main(argv):
    arguments = list(argv[1:])
    segment = None
    if "--segment" in arguments:
        at = arguments.index("--segment")
        segment = arguments[at + 1] if at + 1 < len(arguments) else None
        del arguments[at:at + 2]
        if segment not in SEGMENT_SOURCES:
            arguments = []
    if len(arguments) != 3 or arguments[0] not in PLOTS or (segment and arguments[0] != "tuning"):
        print(__doc__.strip().split("\n\n")[1], file=sys.stderr)
        return 2
    kind, source, out = arguments
    try:
        if segment:
            tuning(source, out, segment)
        else:
            PLOTS[kind](source, out)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

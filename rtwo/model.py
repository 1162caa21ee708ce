"""Behavioural model of the ring: frequency and tap phase against tuning code and supply.

    f(code, V) = 1 / (2 N sqrt(L_seg (C_fixed + sum_i (1 - b_i) dC_i))) * (1 + k_push (V - V0))
    phase of tap k = k * 45 degrees + offset_k

b_i is bit i of the code; a set bit switches its capacitors off the line, so code 15 is the
highest frequency. N is the number of segments: the wave passes the Moebius ring twice in a
period. L_seg is the line model's differential inductance of one segment. dC_i come from the
ring's small-signal resonance at its operating point at the corner's supply V0, C_fixed from
the oscillating ring at code 15, and k_push from one code oscillating at V0 and 20 mV above.
"""

import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

N = 8  # segments
BITS = 4
CODES = range(2 ** BITS)
SEG_LEN_UM = 195.0  # lseg of netlist/rtwo_ring.spice
L_PER_100UM = 60e-12  # lself of netlist/rtwo_tl.spice for 100 um of one conductor
K_LINE = 0.35  # coupling of the two conductors in netlist/rtwo_tl.spice
L_SEG = L_PER_100UM * SEG_LEN_UM / 100.0 * (1.0 - K_LINE)  # H, differential, per conductor
FIT_CODES = (15, 14, 13, 11, 7)  # all bits set, then each bit cleared alone
FIXED_CODE = 15  # every bank capacitor off
SAME_SUPPLY_V = 1e-3
COLUMNS = ("code", "vdd_v", "freq_hz", "use")
USES = ("ac", "fit", "check")


class ModelError(Exception):
    pass


def bits(code):
    """(b_0, b_1, b_2, b_3) of a code, least significant first."""
    if int(code) != code or not 0 <= code < 2 ** BITS:
        raise ModelError(f"code {code} is not one of 0 to {2 ** BITS - 1}")
    return tuple((int(code) >> i) & 1 for i in range(BITS))


def capacitance(freq, L_seg=L_SEG):
    """C of one segment that gives freq with L_seg: the model's equation at V = V0, solved for C."""
    return 1.0 / ((2 * N * freq) ** 2 * L_seg)


@dataclass
class Model:
    V0: float
    C_fixed: float
    dC: tuple
    k_push: float
    L_seg: float = L_SEG
    offsets_deg: tuple = field(default=(0.0,) * 8)

    def C(self, code):
        return self.C_fixed + sum((1 - b) * dC for b, dC in zip(bits(code), self.dC))

    def frequency(self, code, V=None):
        V = self.V0 if V is None else V
        return 1.0 / (2 * N * math.sqrt(self.L_seg * self.C(code))) * (1 + self.k_push * (V - self.V0))

    def table(self, V=None):
        """Frequency of every code, 0 to 15."""
        return np.array([self.frequency(code, V) for code in CODES])

    def tap_phase(self, k):
        """Phase of tap k in degrees, tap 0 at 0."""
        return k * 45.0 + self.offsets_deg[k]


@dataclass
class Run:
    code: int
    vdd_v: float
    freq_hz: float
    use: str


def fit(runs, V0, L_seg=L_SEG, offsets_deg=None):
    """C_fixed, dC_i and k_push from the runs of one corner.

    The runs marked ac are the small-signal resonance of the ring at its operating point, one for
    each of FIT_CODES at V0. C(code) = C_ss + sum (1 - b_i) dC_i is solved over them by least
    squares for the bank's dC_i. The oscillating ring carries more capacitance than the
    small-signal one, nearly all of it in the amplifiers and buffers, so C_fixed is taken from
    the transient run of FIXED_CODE at V0 marked fit, where every bank capacitor is off. k_push
    comes from the ratio of two transient runs of one code, one at V0 and one off it, so the
    fitted C does not enter it; several such codes are averaged.
    """
    small = [run for run in runs if run.use == "ac" and abs(run.vdd_v - V0) < SAME_SUPPLY_V]
    missing = sorted(set(FIT_CODES) - {run.code for run in small}, reverse=True)
    if missing:
        raise ModelError(f"no ac run at {V0:g} V of code {', '.join(map(str, missing))}")
    rows = np.array([[1.0] + [1.0 - b for b in bits(run.code)] for run in small])
    values = np.array([capacitance(run.freq_hz, L_seg) for run in small])
    solution, *_ = np.linalg.lstsq(rows, values, rcond=None)
    dC = tuple(float(x) for x in solution[1:])

    oscillating = [run for run in runs if run.use in ("fit", "check")]
    fixed = [run for run in oscillating if run.use == "fit" and run.code == FIXED_CODE
             and abs(run.vdd_v - V0) < SAME_SUPPLY_V]
    if len(fixed) != 1:
        raise ModelError(f"need one fit run of code {FIXED_CODE} at {V0:g} V, found {len(fixed)}")
    C_fixed = capacitance(fixed[0].freq_hz, L_seg)

    pushes = []
    for run in oscillating:
        if run.use != "fit" or abs(run.vdd_v - V0) < SAME_SUPPLY_V:
            continue
        nominal = [other for other in oscillating if other.code == run.code and abs(other.vdd_v - V0) < SAME_SUPPLY_V]
        if len(nominal) != 1:
            raise ModelError(f"code {run.code} off {V0:g} V needs one transient run of the same code at {V0:g} V")
        pushes.append((run.freq_hz / nominal[0].freq_hz - 1) / (run.vdd_v - V0))
    if not pushes:
        raise ModelError(f"no fit run off {V0:g} V for k_push")
    offsets = tuple(offsets_deg) if offsets_deg is not None else (0.0,) * 8
    return Model(V0=V0, C_fixed=C_fixed, dC=dC, k_push=float(np.mean(pushes)), L_seg=L_seg, offsets_deg=offsets)


def steps(table):
    """Frequency steps between consecutive codes."""
    return np.diff(np.asarray(table, dtype=float))


def figures(model, check):
    """The bench's figures: the model table's largest and smallest step, and its error at the check run."""
    table = model.table()
    step = steps(table)
    predicted = model.frequency(check.code, check.vdd_v)
    return {
        "max_step_mhz": float(np.max(step)) / 1e6,
        "min_step_mhz": float(np.min(step)) / 1e6,
        "mid_error_pct": abs(predicted - check.freq_hz) / check.freq_hz * 100,
        "f_check_model_ghz": predicted / 1e9,
        "f_check_ghz": check.freq_hz / 1e9,
        "f0_model_ghz": table[0] / 1e9,
        "f15_model_ghz": table[-1] / 1e9,
        "c_fixed_ff": model.C_fixed * 1e15,
        **{f"dc{i}_ff": dC * 1e15 for i, dC in enumerate(model.dC)},
        "k_push_per_v": model.k_push,
        "push_model_mhz_per_v": model.k_push * predicted / 1e6,
    }


def write_runs(path, runs):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for run in runs:
            writer.writerow([run.code, f"{run.vdd_v:.6f}", f"{run.freq_hz:.1f}", run.use])


def read_runs(path):
    """The run table that the model bench writes: code, vdd_v, freq_hz and use, a row a run."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no run table")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None or tuple(name.strip() for name in header) != COLUMNS:
            raise ModelError(f"{path}: header {header} is not {','.join(COLUMNS)}")
        runs = []
        for number, row in enumerate(reader, start=2):
            if len(row) != len(COLUMNS):
                raise ModelError(f"{path}:{number}: {len(row)} fields, not {len(COLUMNS)}")
            try:
                code, vdd, freq = float(row[0]), float(row[1]), float(row[2])
            except ValueError:
                raise ModelError(f"{path}:{number}: {row} is not numbers") from None
            use = row[3].strip()
            if use not in USES:
                raise ModelError(f"{path}:{number}: use {use!r} is not one of {', '.join(USES)}")
            if not (math.isfinite(vdd) and vdd > 0 and math.isfinite(freq) and freq > 0):
                raise ModelError(f"{path}:{number}: supply {vdd} V or frequency {freq} Hz is not a positive number")
            bits(code)
            runs.append(Run(int(code), vdd, freq, use))
    if not runs:
        raise ModelError(f"{path}: no runs")
    return runs


def check_run(runs, V0):
    """The one transistor run that the model is compared with, at V0."""
    checks = [run for run in runs if run.use == "check"]
    if len(checks) != 1 or abs(checks[0].vdd_v - V0) >= SAME_SUPPLY_V:
        raise ModelError(f"need exactly one check run at {V0:g} V, found {len(checks)}")
    return checks[0]

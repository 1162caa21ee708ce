"""Behavioural model of the ring: frequency and tap phase against tuning code and supply.

    f(code, V) = 1 / (2 N sqrt(L_seg (C_fixed + sum_i (1 - b_i) dC_i))) * (1 + k_push (V - V0))
    phase of tap k = k * 45 degrees + offset_k

b_i is bit i of the code; a set bit switches its capacitors off the line, so code 15 is the
highest frequency. N is the number of segments: the wave passes the Moebius ring twice in a
period. L_seg is the line model's differential inductance of one segment; C_fixed and dC_i
are fitted from transistor runs at the corner's supply V0, and k_push from runs of one code
at V0 +/- 20 mV.
"""

import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

N = 8  # segments
BITS = 4
CODES = range(2 ** BITS)
SEG_LEN_UM = 201.0  # lseg of netlist/rtwo_ring.spice
L_PER_100UM = 60e-12  # lself of netlist/rtwo_tl.spice for 100 um of one conductor
K_LINE = 0.35  # coupling of the two conductors in netlist/rtwo_tl.spice
L_SEG = L_PER_100UM * SEG_LEN_UM / 100.0 * (1.0 - K_LINE)  # H, differential, per conductor
FIT_CODES = (15, 14, 13, 11, 7)  # all bits set, then each bit cleared alone
SAME_SUPPLY_V = 1e-3
COLUMNS = ("code", "vdd_v", "freq_hz", "use")
USES = ("fit", "check")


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
    """C_fixed and dC_i from the runs at V0, k_push from the runs of one code off V0.

    Only runs marked 'fit' are used. C(code) = C_fixed + sum (1 - b_i) dC_i is solved by least
    squares over the codes at V0, which must include all of FIT_CODES. Each code run at two
    supplies off V0 gives k_push from the ratio of its two frequencies, so the fitted C does not
    enter it; several such codes are averaged.
    """
    fitting = [run for run in runs if run.use == "fit"]
    nominal = [run for run in fitting if abs(run.vdd_v - V0) < SAME_SUPPLY_V]
    missing = sorted(set(FIT_CODES) - {run.code for run in nominal}, reverse=True)
    if missing:
        raise ModelError(f"no fit run at {V0:g} V of code {', '.join(map(str, missing))}")
    rows = np.array([[1.0] + [1.0 - b for b in bits(run.code)] for run in nominal])
    values = np.array([capacitance(run.freq_hz, L_seg) for run in nominal])
    solution, *_ = np.linalg.lstsq(rows, values, rcond=None)
    pushes = []
    for code in sorted({run.code for run in fitting if abs(run.vdd_v - V0) >= SAME_SUPPLY_V}):
        off = sorted((run for run in fitting if run.code == code and abs(run.vdd_v - V0) >= SAME_SUPPLY_V),
                     key=lambda run: run.vdd_v)
        if len(off) != 2 or off[0].vdd_v >= V0 or off[1].vdd_v <= V0:
            raise ModelError(f"code {code} needs one fit run above and one below {V0:g} V")
        low, high = off
        ratio = high.freq_hz / low.freq_hz
        pushes.append((ratio - 1) / ((high.vdd_v - V0) - ratio * (low.vdd_v - V0)))
    if not pushes:
        raise ModelError(f"no pair of fit runs off {V0:g} V for k_push")
    offsets = tuple(offsets_deg) if offsets_deg is not None else (0.0,) * 8
    return Model(V0=V0, C_fixed=float(solution[0]), dC=tuple(float(x) for x in solution[1:]),
                 k_push=float(np.mean(pushes)), L_seg=L_seg, offsets_deg=offsets)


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

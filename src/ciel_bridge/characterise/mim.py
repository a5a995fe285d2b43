import math
from dataclasses import dataclass

import numpy as np

from .corners import KitError
from .output import read_columns

SIZES_UM = ((4, 4), (6, 6), (10, 10), (14, 14), (20, 20), (5, 20), (10, 14), (4, 25))
FREQUENCY_HZ = 1e6
SEED = 1
OUTPUT = "capacitance.txt"

MISMATCH_SIDES_UM = (4, 6, 10, 14, 20)
MISMATCH_SAMPLES = 400
MISMATCH_SEED = 7
MISMATCH_LEVEL = "typ_mismatch"
MISMATCH_TEMP = 27.0


@dataclass(frozen=True)
class MimFit:
    """C = a w l + p 2(w + l) fitted to cap_cmim at one corner."""

    corner: str
    widths_um: tuple
    lengths_um: tuple
    capacitances_ff: tuple
    area_ff_per_um2: float
    perimeter_ff_per_um: float
    worst_residual_ff: float

    def capacitance_ff(self, w_um, l_um):
        return self.area_ff_per_um2 * w_um * l_um + self.perimeter_ff_per_um * 2 * (w_um + l_um)


@dataclass(frozen=True)
class MimMismatch:
    """Relative sigma of cap_cmim against area, fitted to sigma = A / sqrt(area)."""

    seed: int
    areas_um2: tuple
    samples: tuple
    sigma_percent: tuple
    pelgrom_percent_um: float
    standard_error_percent_um: float

    def sigma_percent_at(self, area_um2):
        return self.pelgrom_percent_um / math.sqrt(area_um2)


# DECKS

def _probe_lines(name, w_um, l_um):
    return [f"v{name} n{name} 0 dc 0 ac 1", f"x{name} n{name} 0 cap_cmim w={w_um:g}u l={l_um:g}u"]


def _control(names):
    currents = " ".join(f"i(v{name})" for name in names)
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        f"wrdata {OUTPUT} {currents}",
        ".endc",
        ".end",
    ]


def size_names():
    return [f"s{w:g}x{l:g}" for w, l in SIZES_UM]


def deck(corner):
    lines = [
        f"* cap_cmim sizes at {corner.name}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
        f".option seed={SEED}",
    ]
    for name, (w_um, l_um) in zip(size_names(), SIZES_UM):
        lines += _probe_lines(name, w_um, l_um)
    return "\n".join(lines + _control(size_names())) + "\n"


def mismatch_names():
    return [f"a{side}_{index}" for side in MISMATCH_SIDES_UM for index in range(MISMATCH_SAMPLES)]


def mismatch_deck():
    lines = [
        "* cap_cmim mismatch samples",
        f".lib cornerCAP.lib cap_{MISMATCH_LEVEL}",
        f".temp {MISMATCH_TEMP:g}",
        f".option seed={MISMATCH_SEED}",
    ]
    for side in MISMATCH_SIDES_UM:
        for index in range(MISMATCH_SAMPLES):
            lines += _probe_lines(f"a{side}_{index}", side, side)
    return "\n".join(lines + _control(mismatch_names())) + "\n"


# RESULTS

def read_capacitances(text, names, where):
    """Capacitance in fF of each probe, from -Im(I)/(2 pi f) at 1 V of AC drive."""
    header = ["frequency"] + [f"i(v{name})" for name in names for part in ("re", "im")]
    columns = read_columns(text, header, 1, where)
    if abs(columns[0, 0] - FREQUENCY_HZ) > 1e-6 * FREQUENCY_HZ:
        raise KitError(f"{where}: the AC point is at {columns[0, 0]:g} Hz, not {FREQUENCY_HZ:g} Hz")
    capacitance = -columns[0, 2::2] / (2 * math.pi * FREQUENCY_HZ) * 1e15
    if np.any(capacitance <= 0):
        raise KitError(f"{where}: a probe shows no capacitance")
    return capacitance


def fit(corner, widths_um, lengths_um, capacitances_ff):
    w = np.asarray(widths_um, dtype=float)
    l = np.asarray(lengths_um, dtype=float)
    c = np.asarray(capacitances_ff, dtype=float)
    terms = np.column_stack([w * l, 2 * (w + l)])
    (area, perimeter), *_ = np.linalg.lstsq(terms, c, rcond=None)
    residual = c - terms @ np.array([area, perimeter])
    return MimFit(corner, tuple(w.tolist()), tuple(l.tolist()), tuple(c.tolist()), float(area), float(perimeter),
                  float(np.max(np.abs(residual))))


def fit_mismatch(seed, areas_um2, samples_ff):
    """Weighted so that each area counts by its sample count, which makes A the mean of sigma sqrt(area)."""
    areas = np.asarray(areas_um2, dtype=float)
    counts = np.array([len(row) for row in samples_ff])
    if np.any(counts < 3):
        raise KitError("the mismatch fit needs at least 3 samples at every area")
    sigma = np.array([100 * np.std(row, ddof=1) / np.mean(row) for row in samples_ff])
    weights = counts - 1
    pelgrom = float(np.sum(weights * sigma * np.sqrt(areas)) / np.sum(weights))
    error = pelgrom / math.sqrt(2 * np.sum(weights))
    return MimMismatch(int(seed), tuple(areas.tolist()), tuple(counts.tolist()), tuple(sigma.tolist()), pelgrom,
                       float(error))

"""Equation model of legexpo: two squarers, the ladder's taps and shifts, the combiner, and the
output noise estimated from the blocks' .noise densities."""

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import curve  # noqa: E402

DB_PER_NEPER = 20 / math.log(10)
BAND_HZ = (10.0, 100e3)  # output noise band
LEVELS = (0.3, 0.6, 0.9)  # V, control levels of the noise estimate


def _number(table, key, where):
    if key not in table:
        raise ValueError(f"{where}: no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where}: {key} is not a finite number ({value!r})")
    return float(value)


def _vector(table, key, where, length=None):
    if key not in table:
        raise ValueError(f"{where}: no {key}")
    try:
        values = np.asarray(table[key], dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{where}: {key} is not a list of numbers") from None
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError(f"{where}: {key} must be a list of at least two finite numbers")
    if length is not None and len(values) != length:
        raise ValueError(f"{where}: {key} has {len(values)} values, expected {length}")
    return values


# SQUARER
@dataclass
class Squarer:
    ib: float  # A, IB'
    c: float  # A/V^2
    edge: float  # V, |Vin| where the curvature falls
    beyond: float  # curvature beyond the edge, as a share of c

    def shape(self, vin):
        """Vin^2, with the curvature cut to beyond x c past the edge."""
        vin = np.asarray(vin, dtype=float)
        over = np.maximum(np.abs(vin) - self.edge, 0.0)
        return vin**2 - (1 - self.beyond) * over**2

    def slope(self, vin):
        vin = np.asarray(vin, dtype=float)
        over = np.maximum(np.abs(vin) - self.edge, 0.0)
        return self.c * (2 * vin - 2 * (1 - self.beyond) * over * np.sign(vin))

    def current(self, vin):
        return self.ib + self.c * self.shape(vin)

    @classmethod
    def read(cls, table, where):
        squarer = cls(*(_number(table, key, where) for key in ("ib", "c", "edge", "beyond")))
        if squarer.ib <= 0 or squarer.c <= 0 or squarer.edge <= 0 or not 0 <= squarer.beyond <= 1:
            raise ValueError(f"{where}: ib, c and edge must be positive and beyond within 0 to 1")
        return squarer


# LADDER
@dataclass
class Ladder:
    tap1: float  # V, Vr1 on the string
    tap2: float  # V, Vr2 on the string
    clamp: float  # V, lowest level of the shifted control
    control: np.ndarray  # V, control levels of the shift tables
    shift_control: np.ndarray  # V, source-follower shift of each branch
    shift_tap1: np.ndarray
    shift_tap2: np.ndarray

    def inputs(self, vctrl):
        """(Vin1, Vin2) = (Vc - Vr1, Vc - Vr2) after the followers and the low-end clamp."""
        vctrl = np.asarray(vctrl, dtype=float)
        vc = np.maximum(vctrl + np.interp(vctrl, self.control, self.shift_control), self.clamp)
        vr1 = self.tap1 + np.interp(vctrl, self.control, self.shift_tap1)
        vr2 = self.tap2 + np.interp(vctrl, self.control, self.shift_tap2)
        return vc - vr1, vc - vr2

    @classmethod
    def read(cls, table, where):
        control = _vector(table, "control", where)
        if np.any(np.diff(control) <= 0):
            raise ValueError(f"{where}: control levels must rise")
        shifts = [_vector(table, key, where, len(control)) for key in ("shift_control", "shift_tap1", "shift_tap2")]
        return cls(*(_number(table, key, where) for key in ("tap1", "tap2", "clamp")), control, *shifts)


# COMBINER
@dataclass
class Combiner:
    copy1: float  # Iout per A of Io1, 2 by design
    copy2: float  # Iout per A of Io2 taken away, 1 by design
    offset: float  # A

    def output(self, io1, io2):
        return self.copy1 * np.asarray(io1) - self.copy2 * np.asarray(io2) + self.offset

    @classmethod
    def read(cls, table, where):
        return cls(*(_number(table, key, where) for key in ("copy1", "copy2", "offset")))


# NOISE DENSITIES AT ONE CONTROL LEVEL
@dataclass
class NoiseLevel:
    frequency: np.ndarray  # Hz
    squarer1: np.ndarray  # A^2/Hz of Io1
    squarer2: np.ndarray  # A^2/Hz of Io2
    combiner: np.ndarray  # A^2/Hz at the output, own devices
    input1: np.ndarray  # V^2/Hz of Vc - Vr1
    input2: np.ndarray  # V^2/Hz of Vc - Vr2
    taps: np.ndarray  # V^2/Hz of Vr2 - Vr1, which gives the two inputs' covariance

    KEYS = ("squarer1", "squarer2", "combiner", "input1", "input2", "taps")

    @classmethod
    def read(cls, table, where):
        frequency = _vector(table, "frequency", where)
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise ValueError(f"{where}: frequencies must be positive and rise")
        densities = [_vector(table, key, where, len(frequency)) for key in cls.KEYS]
        if any(np.any(density < 0) for density in densities):
            raise ValueError(f"{where}: a noise density is negative")
        return cls(frequency, *densities)


def integrate(frequency, density, band=BAND_HZ):
    """Integral of a density over the band, linear between points on log-log axes."""
    low, high = band
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the densities' {frequency[0]:g} to {frequency[-1]:g} Hz")
    grid = np.logspace(math.log10(low), math.log10(high), 400)
    floor = np.maximum(density, 1e-60)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(floor)))
    return float(np.trapezoid(values, grid))


# CONVERTER
@dataclass
class Converter:
    squarer1: Squarer
    squarer2: Squarer
    ladder: Ladder
    combiner: Combiner
    noise: dict  # control level in V -> NoiseLevel

    def currents(self, vctrl):
        vin1, vin2 = self.ladder.inputs(vctrl)
        return self.squarer1.current(vin1), self.squarer2.current(vin2)

    def iout(self, vctrl):
        return self.combiner.output(*self.currents(vctrl))

    def level_db(self, vctrl):
        return curve.to_db(self.iout(vctrl))

    def figures(self, step=0.01):
        """Span, deviation, least slope, cover and fold-back of the predicted curve, as the sweep
        bench takes them from the transistors."""
        vctrl = np.round(np.arange(0.0, curve.HIGH + 0.1 + step / 2, step), 6)
        return curve.figures(vctrl, self.iout(vctrl))

    def noise_density(self, level):
        """Output current noise density at a control level, A^2/Hz: the squarers' and the combiner's
        own noise, and the ladder's input noise through each squarer's slope."""
        if level not in self.noise:
            raise ValueError(f"no noise densities at {level} V")
        densities = self.noise[level]
        vin1, vin2 = self.ladder.inputs(level)
        gain1 = self.combiner.copy1 * self.squarer1.slope(vin1)
        gain2 = self.combiner.copy2 * self.squarer2.slope(vin2)
        covariance = (densities.input1 + densities.input2 - densities.taps) / 2
        ladder = gain1**2 * densities.input1 + gain2**2 * densities.input2 - 2 * gain1 * gain2 * covariance
        own = self.combiner.copy1**2 * densities.squarer1 + self.combiner.copy2**2 * densities.squarer2
        return densities.frequency, own + densities.combiner + np.maximum(ladder, 0.0)

    def noise_rms(self, level, band=BAND_HZ):
        return math.sqrt(integrate(*self.noise_density(level), band))

    def jitter_db(self, level, band=BAND_HZ):
        """rms dB jitter of the output from its rms noise current, small-signal."""
        return DB_PER_NEPER * self.noise_rms(level, band) / float(self.iout(level))

    @classmethod
    def read(cls, table):
        if not isinstance(table, dict):
            raise ValueError("model parameters must be a table")
        for key in ("squarer1", "squarer2", "ladder", "combiner", "noise"):
            if not isinstance(table.get(key), dict):
                raise ValueError(f"model parameters: no {key} table")
        noise = {}
        for name, level in table["noise"].items():
            try:
                noise[round(float(name), 6)] = NoiseLevel.read(level, f"noise at {name} V")
            except (TypeError, AttributeError):
                raise ValueError(f"noise at {name!r}: not a table of densities") from None
        return cls(
            Squarer.read(table["squarer1"], "squarer1"),
            Squarer.read(table["squarer2"], "squarer2"),
            Ladder.read(table["ladder"], "ladder"),
            Combiner.read(table["combiner"], "combiner"),
            noise,
        )


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: unreadable ({error})") from None
    return Converter.read(table)


# MISMATCH
# Each set of identical devices moves the output in dB by its own one-sigma vector over the
# control levels, drawn once for all levels. The sets are independent, so a figure that is a
# linear combination of levels (one level, or the span) has the root sum of the set's moves.
@dataclass
class Mismatch:
    levels: tuple  # V
    moves: np.ndarray  # dB, one row a set, one column a level
    groups: list  # group of each set

    def _weights(self, weights):
        weights = np.asarray(weights, dtype=float)
        if weights.shape != (len(self.levels),):
            raise ValueError(f"weights must have one value a level ({len(self.levels)})")
        return weights

    def sigma_db(self, weights):
        """Sigma of sum(weights x output in dB at each level)."""
        return float(np.sqrt(np.sum((self.moves @ self._weights(weights)) ** 2)))

    def column(self, level):
        if level not in self.levels:
            raise ValueError(f"no mismatch moves at {level} V")
        return self.levels.index(level)

    def sigma_level_db(self, level):
        weights = np.zeros(len(self.levels))
        weights[self.column(level)] = 1.0
        return self.sigma_db(weights)

    def sigma_span_db(self):
        """Sigma of the span, output at the top level less output at the bottom one."""
        weights = np.zeros(len(self.levels))
        weights[0], weights[-1] = -1.0, 1.0
        return self.sigma_db(weights)

    def group_sigmas_db(self):
        """Sigma in dB of each group at each level, the root sum of its sets' moves."""
        found = {}
        for group, move in zip(self.groups, self.moves):
            found[group] = found.get(group, 0.0) + move**2
        return {group: np.sqrt(value) for group, value in found.items()}

    def shares(self, level):
        """Variance share of each group at one level, largest first."""
        column = self.column(level)
        total = float(np.sum(self.moves[:, column] ** 2))
        found = {group: float(sigma[column] ** 2 / total) for group, sigma in self.group_sigmas_db().items()}
        return dict(sorted(found.items(), key=lambda item: -item[1]))

    @classmethod
    def read(cls, table, levels=LEVELS):
        if not isinstance(table, dict) or not isinstance(table.get("sets"), list) or not table["sets"]:
            raise ValueError("mismatch: no list of device sets")
        moves, groups = [], []
        for index, entry in enumerate(table["sets"]):
            where = f"mismatch set {index}"
            if not isinstance(entry, dict) or not isinstance(entry.get("group"), str):
                raise ValueError(f"{where}: no group")
            moves.append(_vector(entry, "sigma_db", where, len(levels)))
            groups.append(entry["group"])
        return cls(tuple(levels), np.vstack(moves), groups)

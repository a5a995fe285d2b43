from dataclasses import dataclass

import numpy as np


def transfer(weights):
    """Code edges of a SAR converter with the given bit weights (bit 0 first, last axis).

    The greedy search keeps bit i when the input is at or above the trial level, so code k
    starts at DAC(k) and ends at the lowest trial level that rejected one of its clear bits.
    Returns (lower, upper) edges for every code, in the unit of the weights.
    """
    weights = np.asarray(weights, dtype=float)
    if weights.ndim == 0 or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise ValueError("bit weights must be finite and positive")
    bits = weights.shape[-1]
    codes = np.arange(2 ** bits)
    pattern = (codes[:, None] >> np.arange(bits)) & 1
    lower = weights @ pattern.T.astype(float) if weights.ndim > 1 else pattern @ weights
    upper = np.full(lower.shape, np.inf)
    for bit in range(bits):
        prefix = codes & ~((1 << (bit + 1)) - 1)
        trial = lower[..., prefix] + weights[..., bit:bit + 1]
        clear = pattern[:, bit] == 0
        upper = np.where(clear, np.minimum(upper, trial), upper)
    return lower, upper


def dnl(weights):
    """DNL of every inner code (1 to 2^N - 2) in LSB of the end-point line."""
    lower, upper = transfer(weights)
    width = np.clip(upper - lower, 0.0, None)[..., 1:-1]
    lsb = width.sum(axis=-1, keepdims=True) / width.shape[-1]
    return width / lsb - 1


@dataclass(frozen=True)
class Bridge:
    """Nominal capacitances of one side in fF, with the areas that set their mismatch.

    unit_ff is an LSB-array unit seen from node B and msb_unit_ff an MSB-array unit seen
    from node A; they differ by the fringe of the extracted array.
    """

    unit_ff: float
    unit_area_um2: float
    ca_ff: float
    ca_area_um2: float
    cpb_ff: float
    cpa_ff: float
    msb_unit_ff: float = None
    msb_bits: int = 5
    lsb_bits: int = 5

    @property
    def msb_unit(self):
        return self.unit_ff if self.msb_unit_ff is None else self.msb_unit_ff


def _unit_counts(bridge):
    lsb = [2 ** bit for bit in range(bridge.lsb_bits)]
    msb = [2 ** bit for bit in range(bridge.msb_bits)]
    return lsb, msb


def sample_weights(sides, pelgrom_percent_um, samples, seed):
    """Differential bit weights (bit 0 first) of `samples` mismatch draws of both sides."""
    rng = np.random.default_rng(seed)
    total = None
    for bridge in sides:
        for name in ("unit_ff", "msb_unit", "unit_area_um2", "ca_ff", "ca_area_um2"):
            value = getattr(bridge, name)
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"bridge {name} = {value} is not a positive size")
        lsb, msb = _unit_counts(bridge)
        units = sum(lsb) + 1 + sum(msb)
        sigma_unit = pelgrom_percent_um / 100 / np.sqrt(bridge.unit_area_um2)
        sigma_ca = pelgrom_percent_um / 100 / np.sqrt(bridge.ca_area_um2)
        nominal = np.array([bridge.unit_ff] * (sum(lsb) + 1) + [bridge.msb_unit] * sum(msb))
        unit = nominal * (1 + sigma_unit * rng.standard_normal((samples, units)))
        ca = bridge.ca_ff * (1 + sigma_ca * rng.standard_normal(samples))

        edges = np.cumsum([0] + lsb + [1] + msb)
        groups = [unit[:, edges[i]:edges[i + 1]].sum(axis=1) for i in range(len(edges) - 1)]
        lsb_caps = np.stack(groups[:bridge.lsb_bits], axis=1)
        termination = groups[bridge.lsb_bits]
        msb_caps = np.stack(groups[bridge.lsb_bits + 1:], axis=1)

        node_b = lsb_caps.sum(axis=1) + termination + bridge.cpb_ff + ca
        node_a = msb_caps.sum(axis=1) + ca + bridge.cpa_ff
        determinant = node_a * node_b - ca * ca
        side = np.concatenate([lsb_caps * (ca / determinant)[:, None],
                               msb_caps * (node_b / determinant)[:, None]], axis=1)
        total = side if total is None else total + side
    return total


@dataclass(frozen=True)
class Yield:
    worst_lsb: np.ndarray     # worst |DNL| of every sample, one row per seed
    midscale_lsb: np.ndarray  # DNL of the midscale code, every sample
    limit_lsb: float

    @property
    def sets(self):
        return self.worst_lsb.shape[0]

    @property
    def passing_sets(self):
        return int((self.worst_lsb.max(axis=1) <= self.limit_lsb).sum())

    @property
    def failing_samples(self):
        return int((self.worst_lsb > self.limit_lsb).sum())


def dnl_yield(sides, pelgrom_percent_um, limit_lsb, samples=40, seeds=range(1, 41)):
    """Worst |DNL| of `samples` draws for each fixed seed; a seed's set passes when all its draws do."""
    worst = []
    midscale = []
    for seed in seeds:
        values = dnl(sample_weights(sides, pelgrom_percent_um, samples, seed))
        worst.append(np.abs(values).max(axis=1))
        # the major carry shows in the width of code 2^(N-1) - 1, column 2^(N-1) - 2
        midscale.append(values[:, (values.shape[1] + 2) // 2 - 2])
    return Yield(np.array(worst), np.concatenate(midscale), limit_lsb)

"""Soltrack as equations: unit sources with mismatch, the trim search, and the output with its SUM node."""
from dataclasses import dataclass, field

import numpy as np

MSBS = 15
TRIM_WEIGHTS = np.array([0.25, 0.5, 1.0, 2.0])     # LSB, T0 to T3
BINARY_WEIGHTS = np.array([1.0, 2.0, 4.0, 8.0])    # LSB, bit 0 to bit 3
MSB_FIXED = 14.0                                   # LSB, the part of an MSB that is never trimmed
TRIM_MID = 8                                       # T3 alone: the MSB at 16 LSB
CODES = np.arange(256)


@dataclass(frozen=True)
class Parameters:
    """One corner's figures, in amperes and volts unless named otherwise. The defaults are the
    architecture's budgets at 27 C; the block benches replace them with simulated figures."""
    lsb: float = 31.25e-6
    trim_weights: tuple = tuple(TRIM_WEIGHTS)       # LSB of each trim source
    binary_weights: tuple = tuple(BINARY_WEIGHTS)   # LSB of each binary source
    msb_fixed: float = MSB_FIXED                    # LSB
    reference: float = 16.08                        # LSB, with its centring offset

    # MISMATCH, 1 SIGMA OF A SOURCE'S CURRENT, RELATIVE
    sigma_msb: float = 0.4 / 16
    sigma_trim: tuple = (0.05, 0.035, 0.025, 0.018)
    sigma_binary: tuple = (0.04, 0.028, 0.02, 0.014)
    sigma_reference: float = 0.05 / 16

    # COMPARATOR, REFERRED TO THE CURRENT INTO ONE LOAD
    offset_mean: float = 0.0
    offset_sigma: float = 0.08 * 31.25e-6
    noise_rms: float = 0.1 * 0.25 * 31.25e-6

    # OUTPUT
    source_conductance: float = 0.0    # 1/V, a source's relative change of current with SUM
    sum_slope: float = 0.0             # V of SUM per A of output current
    keeper: float = 0.0                # A drawn at code 0
    supply_coupling: float = 0.0       # A of output per V of VDD, mid code
    output_noise: float = 0.0          # A/sqrt(Hz) at OUT, mid code

    notes: dict = field(default_factory=dict, compare=False)


@dataclass
class Sample:
    """One mismatch draw: every source's current in amperes at the SUM voltage of code 0, and the
    comparator's offset."""
    parameters: Parameters
    msb_fixed: np.ndarray          # (15,)
    trims: np.ndarray              # (15, 4)
    binary: np.ndarray             # (4,)
    reference: float
    offset: float

    @classmethod
    def nominal(cls, parameters):
        lsb = parameters.lsb
        return cls(parameters,
                   msb_fixed=np.full(MSBS, parameters.msb_fixed * lsb),
                   trims=np.tile(np.array(parameters.trim_weights) * lsb, (MSBS, 1)),
                   binary=np.array(parameters.binary_weights) * lsb,
                   reference=parameters.reference * lsb,
                   offset=parameters.offset_mean)

    @classmethod
    def draw(cls, parameters, rng):
        sample = cls.nominal(parameters)
        sample.msb_fixed = sample.msb_fixed * (1 + parameters.sigma_msb * rng.standard_normal(MSBS))
        sample.trims = sample.trims * (1 + np.array(parameters.sigma_trim) * rng.standard_normal((MSBS, 4)))
        sample.binary = sample.binary * (1 + np.array(parameters.sigma_binary) * rng.standard_normal(4))
        sample.reference = sample.reference * (1 + parameters.sigma_reference * rng.standard_normal())
        sample.offset = parameters.offset_mean + parameters.offset_sigma * rng.standard_normal()
        return sample

    @classmethod
    def from_currents(cls, parameters, msbs_at_mid, binary, reference, offset, trims):
        """A sample from measured currents: each MSB at trim code 8, each MSB's own four trim
        sources (rows in MSB order, columns T0 to T3), the binary sources and the reference. An
        MSB's fixed part is what is left of its measured current once its own 2 LSB trim source is
        taken off."""
        msbs_at_mid = measured(msbs_at_mid, (MSBS,), "MSB currents")
        trims = measured(trims, (MSBS, 4), "trim sources")
        binary = measured(binary, (4,), "binary sources")
        if not np.all(trims > 0):
            raise ValueError("every trim source must be a positive current")
        sample = cls.nominal(parameters)
        sample.trims = trims
        sample.msb_fixed = msbs_at_mid - trims[:, 3]
        sample.binary = binary
        sample.reference = float(reference)
        sample.offset = float(offset)
        if not (np.isfinite(sample.reference) and np.isfinite(sample.offset)):
            raise ValueError("the reference and the offset must be finite")
        return sample

    # SOURCES
    def msb_current(self, msb, trim):
        bits = (int(trim) >> np.arange(4)) & 1
        return float(self.msb_fixed[msb] + self.trims[msb] @ bits)

    def msb_currents(self, trims):
        bits = (np.asarray(trims)[:, None] >> np.arange(4)) & 1
        return self.msb_fixed + np.sum(self.trims * bits, axis=1)

    # COMPARATOR
    def decide(self, current_a, current_b, rng=None):
        """DEC of sol_cmp: high when load A carries more current, after offset and noise."""
        noise = 0.0 if rng is None else self.parameters.noise_rms * rng.standard_normal()
        return current_a - current_b + self.offset + noise > 0

    # CALIBRATION
    def search(self, msb, swapped, rng=None):
        """Four SAR steps as sol_ctrl runs them: a trial bit is kept while the MSB reads below the
        reference, so the search ends on the largest code at or below it."""
        code = TRIM_MID
        for trial in (8, 4, 2, 1):
            msb_current = self.msb_current(msb, code)
            if swapped:
                keep = self.decide(self.reference, msb_current, rng)
            else:
                keep = not self.decide(msb_current, self.reference, rng)
            code = (code if keep else code & ~trial) | (trial >> 1)
        return code

    def calibrate(self, rng=None):
        """Stored code of every MSB: the rounded average of the direct and swapped searches."""
        codes = []
        for msb in range(MSBS):
            direct = self.search(msb, False, rng)
            swapped = self.search(msb, True, rng)
            codes.append((direct + swapped + 1) >> 1)
        return np.array(codes)

    # OUTPUT
    def currents(self, trims, codes=CODES):
        """Output current of each code. Every source's current moves with SUM, which in turn
        follows the output current through the stage."""
        codes = np.asarray(codes)
        msbs = self.msb_currents(trims)
        levels = codes >> 4
        steps = np.concatenate([[0.0], np.cumsum(msbs)])
        ideal = steps[levels] + ((codes[:, None] >> np.arange(4)) & 1) @ self.binary
        parameters = self.parameters
        shift = parameters.sum_slope * ideal
        return ideal * (1 + parameters.source_conductance * shift) + parameters.keeper


def measured(values, shape, what):
    """VALUES as a float array of SHAPE, every entry finite."""
    array = np.array(values, dtype=float)
    if array.shape != shape:
        raise ValueError(f"{what}: shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what}: not every entry is finite")
    return array


def endpoint_inl(currents):
    """INL of each code and the LSB, against the line through the first and last code."""
    currents = np.asarray(currents, dtype=float)
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    return (currents - currents[0]) / lsb - np.arange(len(currents)), lsb


def dnl(currents):
    currents = np.asarray(currents, dtype=float)
    inl, lsb = endpoint_inl(currents)
    return np.diff(currents) / lsb - 1


def residues(sample, trims):
    """Each MSB less the reference after calibration, in LSB."""
    return (sample.msb_currents(trims) - sample.reference) / sample.parameters.lsb


def mean_residue(offset_steps, points=2000):
    """Stored code less the matching position, averaged over the position's fraction, in trim steps,
    for a comparator offset in trim steps: the two searches end on floor(y - o) and floor(y + o)."""
    positions = TRIM_MID + (np.arange(points) + 0.5) / points
    stored = (np.floor(positions - offset_steps) + np.floor(positions + offset_steps) + 1) // 2
    return float(np.mean(stored - positions))


def centring_offset(offset_sigma_lsb, step_lsb=0.25, spread=3.0, points=401):
    """Reference offset, in LSB, that minimises the largest common residue over the comparator's
    offset spread of +/- SPREAD sigma, and that largest residue."""
    bound = spread * offset_sigma_lsb / step_lsb
    residues = np.array([mean_residue(offset) for offset in np.linspace(-bound, bound, points)]) * step_lsb
    centre = -(residues.max() + residues.min()) / 2
    return float(centre), float(np.max(np.abs(residues + centre)))

# ==============================================================================
# blocks.py            behavioural equations of the channel's blocks
# ==============================================================================

import math
from dataclasses import asdict, dataclass, fields

import numpy as np


class ModelError(ValueError):
    """Parameters or inputs that the equations cannot take."""


def _check_positive(block, names):
    for name in names:
        value = getattr(block, name)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ModelError(f"{type(block).__name__}.{name} = {value!r} is not a positive number")


def high_pass(frequency, corner):
    """|H| = (f/fc) / sqrt(1 + (f/fc)^2) of a first-order high-pass."""
    ratio = np.asarray(frequency, dtype=float) / corner
    return ratio / np.sqrt(1 + ratio ** 2)


class Parameters:
    """Round trip of a block's parameters through plain dictionaries."""

    @classmethod
    def from_dict(cls, values):
        names = {field.name for field in fields(cls)}
        missing = names - set(values)
        if missing:
            raise ModelError(f"{cls.__name__}: missing {', '.join(sorted(missing))}")
        return cls(**{name: float(values[name]) for name in names})

    def to_dict(self):
        return asdict(self)


# ------------------------------------------------------------------------------
# VGA
# ------------------------------------------------------------------------------
@dataclass
class Vga(Parameters):
    """Degenerated pair: G = G0 (iCTL/I0)^p, transfer G VL tanh(vin/VL).

    The linear range VL grows with the inversion level of the pair, taken as
    VL = VL0 + s ln(iCTL/I0)."""

    gain_ref: float            # small-signal gain at current_ref
    current_ref: float         # A of control current
    exponent: float            # d ln G / d ln iCTL
    linear_range_ref: float    # V at current_ref
    linear_range_slope: float  # V per e-fold of control current

    def __post_init__(self):
        _check_positive(self, ["gain_ref", "current_ref", "exponent", "linear_range_ref"])

    def gain(self, ictl):
        return self.gain_ref * (np.asarray(ictl) / self.current_ref) ** self.exponent

    def linear_range(self, ictl):
        ratio = np.log(np.asarray(ictl) / self.current_ref)
        return np.maximum(self.linear_range_ref + self.linear_range_slope * ratio, 1e-3)

    def output(self, vin, ictl):
        """Instantaneous differential output for input vin."""
        range_ = self.linear_range(ictl)
        return self.gain(ictl) * range_ * np.tanh(np.asarray(vin) / range_)


def tanh_fundamental(x):
    """Fundamental of tanh(x sin t), as a share of x (1 for small x)."""
    x = float(x)
    if x < 1e-6:
        return 1.0
    phase = 2 * np.pi * np.arange(256) / 256
    return 2 * np.mean(np.tanh(x * np.sin(phase)) * np.sin(phase)) / x


# ------------------------------------------------------------------------------
# Envelope detector
# ------------------------------------------------------------------------------
@dataclass
class Detector(Parameters):
    """Sum of the two peak holds: iED = i0 + k Vc tanh(A/Vc) for a crest A.

    The input passes a first-order high-pass, H = (jf/fc) / (1 + jf/fc),
    normalised to its passband, since k already holds the passband
    attenuation. Each hold climbs at a bounded rate in dB, faster while the
    crest leads it by more than the boost gap. Both holds fall at the droop
    rate while crests keep reaching either of them, and at the release rate
    once none has for the hang time. A crest counts when it charges its hold.
    The channel's holds fall at one rate, so its fit gives equal rates."""

    per_volt: float            # A/V, small-signal slope k
    compression: float         # V, crest Vc where the slope has fallen to 0.42 k
    idle: float                # A, i0 with no signal
    attack_rate: float         # dB/ms while charging near equilibrium
    boost_rate: float          # dB/ms while the crest leads by the gap
    boost_gap: float           # dB
    release_rate: float        # dB/ms after the hang
    droop_rate: float          # dB/ms while crests reach the holds
    hang: float                # ms without a crest before the release rate
    coupling_corner: float     # Hz, fc of the input high-pass

    def __post_init__(self):
        _check_positive(self, ["per_volt", "compression", "attack_rate",
                               "boost_rate", "boost_gap", "release_rate",
                               "droop_rate", "hang", "coupling_corner"])
        if not (math.isfinite(self.idle) and self.idle >= 0):
            raise ModelError(f"Detector.idle = {self.idle!r} is negative")

    def current(self, crest):
        if isinstance(crest, float):
            return self.idle + self.per_volt * self.compression * math.tanh(abs(crest) / self.compression)
        crest = np.abs(np.asarray(crest, dtype=float))
        return self.idle + self.per_volt * self.compression * np.tanh(crest / self.compression)

    def coupling(self, frequency):
        return high_pass(frequency, self.coupling_corner)

    def coupling_step(self, sample, last_sample, last_output, step):
        """One sample of the high-pass, y[n] = a (y[n-1] + x[n] - x[n-1]), a = tau / (tau + T)."""
        tau = 1 / (2 * math.pi * self.coupling_corner)
        return tau / (tau + step) * (last_output + sample - last_sample)

    def coupling_charged(self, amplitude, frequency, step):
        """Last input and output of the high-pass for a sine at phase zero next sample."""
        phase = -2 * math.pi * frequency * step
        lead = math.atan(self.coupling_corner / frequency)
        return (amplitude * math.sin(phase),
                amplitude * float(self.coupling(frequency)) * math.sin(phase + lead))

    def hold_step(self, hold, target, step, hanging=False):
        """One time step of one hold, in A, for a half-wave target in A."""
        if target > hold:
            lead_db = 20 * math.log10(target / hold)
            rate = self.boost_rate if lead_db > self.boost_gap else self.attack_rate
            return min(target, hold * 10 ** (rate * step * 1e3 / 20))
        rate = self.droop_rate if hanging else self.release_rate
        return max(target, hold * 10 ** (-rate * step * 1e3 / 20))

    def holds_step(self, hold_pos, hold_neg, quiet, sample, step):
        """Both holds and the time since a crest last reached either, after one sample."""
        target_pos = float(self.current(max(sample, 0.0))) / 2
        target_neg = float(self.current(max(-sample, 0.0))) / 2
        quiet = 0.0 if (target_pos >= hold_pos or target_neg >= hold_neg) else quiet + step
        hanging = quiet < self.hang * 1e-3
        return (self.hold_step(hold_pos, target_pos, step, hanging),
                self.hold_step(hold_neg, target_neg, step, hanging), quiet)


# ------------------------------------------------------------------------------
# Gain computer
# ------------------------------------------------------------------------------
@dataclass
class GainComputer(Parameters):
    """iGain = iS (iREF / max(iED, iFLOOR))^n at one setting."""

    exponent: float            # n
    scale: float               # A, iGain where iED = iREF
    reference: float           # A, iREF
    floor: float               # A, least iED that the cells see

    def __post_init__(self):
        _check_positive(self, ["exponent", "scale", "reference", "floor"])

    def current(self, ied):
        seen = np.maximum(np.asarray(ied, dtype=float), self.floor)
        return self.scale * (self.reference / seen) ** self.exponent


# ------------------------------------------------------------------------------
# Maximum gain
# ------------------------------------------------------------------------------
@dataclass
class MaxGain(Parameters):
    """iCTL = r iGain / (1 + (r iGain/iC)^m)^(1/m), the smooth minimum of r iGain and iC."""

    ceiling: float             # A, iCTL with iGain far above iMAX
    ratio: float               # output over input well below the ceiling
    sharpness: float           # m

    def __post_init__(self):
        _check_positive(self, ["ceiling", "ratio", "sharpness"])

    def current(self, igain):
        igain = np.asarray(igain, dtype=float)
        passed = self.ratio * igain
        return passed / (1 + (passed / self.ceiling) ** self.sharpness) ** (1 / self.sharpness)


@dataclass
class FixedGain(Parameters):
    """iCTL at MODE 00, where the gain computer drives iGain well above iMAX."""

    control: float             # A, at the GAIN code of the control fit

    def __post_init__(self):
        _check_positive(self, ["control"])


# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------
GAIN_CODES = (0, 1, 2, 3)


@dataclass
class Bias:
    """iMAX and iSCALE at each GAIN code.

    The control path is fitted at one code, the reference. At another code
    the minimum's ceiling scales with iMAX and the gain law's scale with
    iSCALE, since both enter the cells as plain currents."""

    max_current: list          # A, iMAX at GAIN 00 to 11
    scale_current: list        # A, iSCALE at GAIN 00 to 11
    reference: int             # GAIN code of the control fit

    def __post_init__(self):
        for name in ("max_current", "scale_current"):
            values = getattr(self, name)
            if not isinstance(values, (list, tuple)) or len(values) != len(GAIN_CODES):
                raise ModelError(f"Bias.{name} needs one value per GAIN code, "
                                 f"{len(GAIN_CODES)} in all")
            for code, value in zip(GAIN_CODES, values):
                if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                    raise ModelError(f"Bias.{name} at GAIN {code} = {value!r} "
                                     "is not a positive number")
        if type(self.reference) is not int or self.reference not in GAIN_CODES:
            raise ModelError(f"Bias.reference = {self.reference!r} is not a GAIN code")

    def max_share(self, code):
        return self.max_current[code] / self.max_current[self.reference]

    def scale_share(self, code):
        return self.scale_current[code] / self.scale_current[self.reference]

    @classmethod
    def from_dict(cls, values):
        missing = {"max_current", "scale_current", "reference"} - set(values)
        if missing:
            raise ModelError(f"Bias: missing {', '.join(sorted(missing))}")
        try:
            return cls(max_current=[float(value) for value in values["max_current"]],
                       scale_current=[float(value) for value in values["scale_current"]],
                       reference=values["reference"])
        except TypeError:
            raise ModelError("Bias: the currents are not lists of numbers") from None

    def to_dict(self):
        return {"max_current": list(self.max_current),
                "scale_current": list(self.scale_current),
                "reference": self.reference}


# ------------------------------------------------------------------------------
# Input noise
# ------------------------------------------------------------------------------
@dataclass
class Noise(Parameters):
    """Input-referred density e^2 = ew^2 (1 + fc/f) at maximum gain."""

    white: float               # V/sqrt(Hz)
    corner: float              # Hz, 1/f corner

    def __post_init__(self):
        _check_positive(self, ["white", "corner"])

    def density(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.white * np.sqrt(1 + self.corner / frequency)

    def rms(self, low=100.0, high=8e3):
        return self.white * math.sqrt(high - low + self.corner * math.log(high / low))

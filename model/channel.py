# ==============================================================================
# channel.py           settled levels and time response of the AGC loop
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from agcmeas.envelope import period_amplitudes, time_to_stay_within
from agcmeas.tone import settled_level, thd
from agcmeas.waveform import Waveform

from .blocks import (GAIN_CODES, Bias, Detector, FixedGain, GainComputer, MaxGain,
                     ModelError, Noise, Vga, tanh_fundamental)

MODES     = ("4to1", "3to1", "2to1")     # settings with a gain law
SETTINGS  = MODES + ("fixed",)
FREQUENCY = 1e3                # Hz, the sign-off tone


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Setting:
    """Static pins of the channel: MODE1 MODE0 by name, GAIN1 GAIN0 as 0..3, and PD."""

    mode: str = "4to1"
    gain: int = 2
    power_down: bool = False

    def __post_init__(self):
        if self.mode not in SETTINGS:
            raise ModelError(f"setting {self.mode!r} is not one of {', '.join(SETTINGS)}")
        if type(self.gain) is not int or self.gain not in GAIN_CODES:
            raise ModelError(f"GAIN code {self.gain!r} is not one of 0 to 3")
        if not isinstance(self.power_down, bool):
            raise ModelError(f"PD {self.power_down!r} is not True or False")

    @property
    def configuration(self):
        """The pins whose edges reset the holds (MODE and PD, not GAIN)."""
        return self.mode, self.power_down


def setting_of(value):
    """A Setting, or the setting of a mode name at GAIN 10 with PD low."""
    if isinstance(value, Setting):
        return value
    if isinstance(value, str):
        return Setting(mode=value)
    raise ModelError(f"{value!r} is neither a setting nor a mode name")


def schedule_of(settings):
    """(start time, Setting) pairs, the first at time zero, in rising order of time."""
    if isinstance(settings, (str, Setting)):
        return [(0.0, setting_of(settings))]
    try:
        schedule = [(float(start), setting_of(setting)) for start, setting in settings]
    except ModelError:
        raise
    except (TypeError, ValueError):
        raise ModelError("a schedule is a list of (start time, setting) pairs") from None
    if not schedule or schedule[0][0] != 0.0:
        raise ModelError("a schedule must start with a setting at time zero")
    starts = [start for start, _ in schedule]
    if not all(math.isfinite(start) for start in starts) or any(
            later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise ModelError("a schedule's start times must be finite and rising")
    return schedule


@dataclass
class Channel:
    vga: Vga
    detector: Detector
    gain_computer: dict        # mode name to GainComputer
    max_gain: MaxGain
    fixed_gain: FixedGain
    bias: Bias
    noise: Noise

    # ------------------------------------------------------------------------------
    # Control path
    # ------------------------------------------------------------------------------
    def control_law(self, setting):
        """iCTL as a function of iED at one setting.

        The gain law and the minimum are fitted at the bias block's reference
        code, so at another code iSCALE scales the law and iMAX the ceiling."""
        setting = setting_of(setting)
        if setting.power_down:
            return lambda ied: 0.0
        ceiling = self.bias.max_share(setting.gain)
        if setting.mode == "fixed":
            fixed = self.fixed_gain.control * ceiling
            return lambda ied: fixed
        if setting.mode not in self.gain_computer:
            raise ModelError(f"no gain computer for mode {setting.mode!r}")
        computer = self.gain_computer[setting.mode]
        computer = GainComputer(exponent=computer.exponent,
                                scale=computer.scale * self.bias.scale_share(setting.gain),
                                reference=computer.reference, floor=computer.floor)
        minimum = MaxGain(ceiling=self.max_gain.ceiling * ceiling, ratio=self.max_gain.ratio,
                          sharpness=self.max_gain.sharpness)
        return lambda ied: minimum.current(computer.current(ied))

    def control(self, ied, setting):
        return self.control_law(setting)(ied)

    def ceiling(self, setting):
        """iCTL in silence, the maximum gain's control current."""
        setting = setting_of(setting)
        if setting.mode == "fixed":
            return self.fixed_gain.control * self.bias.max_share(setting.gain)
        return self.max_gain.ceiling * self.bias.max_share(setting.gain)

    # ------------------------------------------------------------------------------
    # Settled loop
    # ------------------------------------------------------------------------------
    def settled(self, amplitude, setting, frequency=FREQUENCY):
        """Settled control current, crest and fundamental for a sine of `amplitude`.

        The loop closes where iCTL = f(iED(|H(f)| crest(iCTL))). The left side
        rises and the right side falls with iCTL, so there is exactly one root,
        at or below the ceiling. The holds are taken at the crest, so their
        droop between crests shows in thd() and simulate() only. At the fixed
        setting the loop is open and iCTL stays at its ceiling, and in PD the
        outputs sit at VMID."""
        setting = setting_of(setting)
        if not amplitude > 0:
            raise ModelError(f"input amplitude {amplitude!r} is not positive")
        if not frequency > 0:
            raise ModelError(f"frequency {frequency!r} is not positive")
        coupling = float(self.detector.coupling(frequency))
        if setting.power_down:
            return {"ictl": 0.0, "crest": 0.0, "output": 0.0, "gain": 0.0,
                    "coupling": coupling}
        law = self.control_law(setting)

        def crest(ictl):
            return float(self.vga.output(amplitude, ictl))

        def mismatch(log_ictl):
            ictl = math.exp(log_ictl)
            ied = self.detector.current(coupling * crest(ictl))
            return log_ictl - math.log(float(law(ied)))

        top = self.ceiling(setting)
        low, high = math.log(top * 1e-6), math.log(top)
        if setting.mode == "fixed":
            ictl = top
        else:
            if mismatch(low) > 0:
                raise ModelError(f"no loop solution at {amplitude:g} V above {top * 1e-6:g} A")
            # Far below the knee the minimum equals the ceiling to rounding.
            if mismatch(high) <= 0:
                ictl = top
            else:
                ictl = math.exp(brentq(mismatch, low, high, xtol=1e-9))
        range_ = float(self.vga.linear_range(ictl))
        gain = float(self.vga.gain(ictl))
        fundamental = gain * amplitude * tanh_fundamental(amplitude / range_)
        return {"ictl": ictl, "crest": crest(ictl), "output": fundamental,
                "gain": fundamental / amplitude, "coupling": coupling}

    def level_curve(self, amplitudes, setting, frequency=FREQUENCY):
        return np.array([self.settled(amplitude, setting, frequency)["output"]
                         for amplitude in amplitudes])

    # ------------------------------------------------------------------------------
    # Time response
    # ------------------------------------------------------------------------------
    def simulate(self, vin, rate, settings, settled_at=None, frequency=FREQUENCY):
        """Output and control current for an input record sampled at `rate`.

        Each sample passes the coupling high-pass and moves the two holds
        toward half the detector current of their own polarity, so the ripple
        between crests reaches iCTL as it does in the circuit. The control
        path itself has no lag here.

        `settings` is one setting (or mode name), or a schedule of
        (start time, setting) pairs from time zero. Every edge of MODE or PD
        puts both holds back to silence, so the loop resumes as from an onset
        at maximum gain. The holds also stay at silence at the fixed setting
        and in PD, where the outputs sit at VMID. The loop starts in silence,
        or settled on a sine of amplitude `settled_at` and `frequency` that
        starts at phase zero."""
        if rate <= 0:
            raise ModelError("sample rate must be positive")
        schedule = schedule_of(settings)
        changes = {int(round(start * rate)): setting for start, setting in schedule[1:]}
        setting = schedule[0][1]
        step = 1.0 / rate
        vin = np.asarray(vin, dtype=float)
        output = np.empty_like(vin)
        control = np.empty_like(vin)
        last_out = coupled = quiet = 0.0
        silence = max(self.detector.idle / 2, 1e-15)
        hold_pos = hold_neg = silence
        if settled_at is not None and setting.mode in MODES and not setting.power_down:
            start = self.settled(settled_at, setting, frequency)
            hold_pos = hold_neg = float(self.detector.current(start["coupling"] * start["crest"])) / 2
            last_out, coupled = self.detector.coupling_charged(start["output"], frequency, step)
        law = self.control_law(setting)
        detecting = setting.mode in MODES and not setting.power_down
        ictl = float(law(hold_pos + hold_neg))

        for index, sample in enumerate(vin):
            if index in changes:
                if changes[index].configuration != setting.configuration:
                    hold_pos = hold_neg = silence
                    quiet = 0.0
                setting = changes[index]
                law = self.control_law(setting)
                detecting = setting.mode in MODES and not setting.power_down
                ictl = float(law(hold_pos + hold_neg))

            out = 0.0 if setting.power_down else float(self.vga.output(sample, ictl))
            coupled = self.detector.coupling_step(out, last_out, coupled, step)
            last_out = out
            if detecting:
                hold_pos, hold_neg, quiet = self.detector.holds_step(hold_pos, hold_neg, quiet,
                                                                     coupled, step)
                ictl = float(law(hold_pos + hold_neg))
            output[index] = out
            control[index] = ictl
        return output, control

    # ------------------------------------------------------------------------------
    # Distortion and step response
    # ------------------------------------------------------------------------------
    def thd(self, amplitude, setting, frequency=FREQUENCY, rate=None, periods=10, settle=20e-3):
        """THD in percent of the output over whole periods, loop settled first.

        The rate defaults to 256 kHz, or 64 samples a period above 4 kHz. The
        loop settles for at least four periods, so that at low frequencies the
        holds have drooped and recharged a few times before the periods read."""
        if not frequency > 0:
            raise ModelError(f"frequency {frequency!r} is not positive")
        rate = rate or max(256e3, 64 * frequency)
        settle = max(settle, 4 / frequency)
        times = np.arange(int(round((settle + periods / frequency) * rate)) + 1) / rate
        output, _ = self.simulate(amplitude * np.sin(2 * np.pi * frequency * times), rate, setting,
                                  settled_at=amplitude, frequency=frequency)
        return thd(Waveform(times, output), frequency, times[-1], periods=periods)

    def step_response(self, setting, low=10e-3, high=100e-3, frequency=FREQUENCY, rate=64e3,
                      before=20e-3, hold_high=40e-3, hold_low=160e-3):
        """Attack and release times in s, as the step bench measures them."""
        up, down = before, before + hold_high
        stop = down + hold_low
        times = np.arange(int(round(stop * rate)) + 1) / rate
        amplitude = np.where((times >= up) & (times < down), high, low)
        output, _ = self.simulate(amplitude * np.sin(2 * np.pi * frequency * times), rate, setting,
                                  settled_at=low, frequency=frequency)
        wave = Waveform(times, output)
        result = {}
        for name, event, end in (("attack", up, down), ("release", down, stop)):
            final = settled_level(wave, frequency, end)
            stamps, levels = period_amplitudes(wave, frequency, event, end)
            result[name] = time_to_stay_within(stamps, levels, event, final)
        return result, wave


# ------------------------------------------------------------------------------
# Whole model from fitted parameters
# ------------------------------------------------------------------------------
def channel_from_parameters(parameters):
    try:
        return Channel(
            vga=Vga.from_dict(parameters["vga"]),
            detector=Detector.from_dict(parameters["detector"]),
            gain_computer={mode: GainComputer.from_dict(parameters["gain_computer"][mode])
                           for mode in MODES},
            max_gain=MaxGain.from_dict(parameters["max_gain"]),
            fixed_gain=FixedGain.from_dict(parameters["fixed_gain"]),
            bias=Bias.from_dict(parameters["bias"]),
            noise=Noise.from_dict(parameters["noise"]))
    except ModelError:
        raise
    except KeyError as missing:
        raise ModelError(f"parameter set lacks {missing}") from None
    except (TypeError, ValueError) as garbled:
        raise ModelError(f"parameter set holds a value that is not a number: {garbled}") from None


def channel_to_parameters(channel):
    return {"vga": channel.vga.to_dict(),
            "detector": channel.detector.to_dict(),
            "gain_computer": {mode: channel.gain_computer[mode].to_dict() for mode in MODES},
            "max_gain": channel.max_gain.to_dict(),
            "fixed_gain": channel.fixed_gain.to_dict(),
            "bias": channel.bias.to_dict(),
            "noise": channel.noise.to_dict()}

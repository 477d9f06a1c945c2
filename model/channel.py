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

from .blocks import Detector, GainComputer, MaxGain, ModelError, Noise, Vga, tanh_fundamental

MODES     = ("4to1", "2to1")
FREQUENCY = 1e3                # Hz, the sign-off tone


@dataclass
class Channel:
    vga: Vga
    detector: Detector
    gain_computer: dict        # mode name to GainComputer
    max_gain: MaxGain
    noise: Noise

    # ------------------------------------------------------------------------------
    # Control path
    # ------------------------------------------------------------------------------
    def control(self, ied, mode):
        if mode not in self.gain_computer:
            raise ModelError(f"no gain computer for mode {mode!r}")
        return self.max_gain.current(self.gain_computer[mode].current(ied))

    # ------------------------------------------------------------------------------
    # Settled loop
    # ------------------------------------------------------------------------------
    def settled(self, amplitude, mode, frequency=FREQUENCY):
        """Settled control current, crest and fundamental for a sine of `amplitude`.

        The loop closes where iCTL = f(iED(|H(f)| crest(iCTL))). The left side
        rises and the right side falls with iCTL, so there is exactly one root,
        at or below the ceiling. The holds are taken at the crest, so their
        droop between crests shows in thd() and simulate() only."""
        if not amplitude > 0:
            raise ModelError(f"input amplitude {amplitude!r} is not positive")
        if not frequency > 0:
            raise ModelError(f"frequency {frequency!r} is not positive")
        coupling = float(self.detector.coupling(frequency))

        def crest(ictl):
            return float(self.vga.output(amplitude, ictl))

        def mismatch(log_ictl):
            ictl = math.exp(log_ictl)
            ied = self.detector.current(coupling * crest(ictl))
            return log_ictl - math.log(float(self.control(ied, mode)))

        top = self.max_gain.ceiling
        low, high = math.log(top * 1e-6), math.log(top)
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

    def level_curve(self, amplitudes, mode, frequency=FREQUENCY):
        return np.array([self.settled(amplitude, mode, frequency)["output"]
                         for amplitude in amplitudes])

    # ------------------------------------------------------------------------------
    # Time response
    # ------------------------------------------------------------------------------
    def simulate(self, vin, rate, mode, settled_at=None, frequency=FREQUENCY):
        """Output and control current for an input record sampled at `rate`.

        Each sample passes the coupling high-pass and moves the two holds
        toward half the detector current of their own polarity, so the ripple
        between crests reaches iCTL as it does in the circuit. The control
        path itself has no lag here. The loop starts in silence, or settled
        on a sine of amplitude `settled_at` and `frequency` that starts at
        phase zero."""
        if rate <= 0:
            raise ModelError("sample rate must be positive")
        step = 1.0 / rate
        vin = np.asarray(vin, dtype=float)
        output = np.empty_like(vin)
        control = np.empty_like(vin)
        last_out = coupled = quiet = 0.0
        if settled_at is None:
            hold_pos = hold_neg = max(self.detector.idle / 2, 1e-15)
        else:
            start = self.settled(settled_at, mode, frequency)
            hold_pos = hold_neg = float(self.detector.current(start["coupling"] * start["crest"])) / 2
            last_out, coupled = self.detector.coupling_charged(start["output"], frequency, step)
        ictl = float(self.control(hold_pos + hold_neg, mode))
        for index, sample in enumerate(vin):
            out = float(self.vga.output(sample, ictl))
            coupled = self.detector.coupling_step(out, last_out, coupled, step)
            last_out = out
            hold_pos, hold_neg, quiet = self.detector.holds_step(hold_pos, hold_neg, quiet,
                                                                 coupled, step)
            ictl = float(self.control(hold_pos + hold_neg, mode))
            output[index] = out
            control[index] = ictl
        return output, control

    # ------------------------------------------------------------------------------
    # Distortion and step response
    # ------------------------------------------------------------------------------
    def thd(self, amplitude, mode, frequency=FREQUENCY, rate=None, periods=10, settle=20e-3):
        """THD in percent of the output over whole periods, loop settled first.

        The rate defaults to 256 kHz, or 64 samples a period above 4 kHz. The
        loop settles for at least four periods, so that at low frequencies the
        holds have drooped and recharged a few times before the periods read."""
        if not frequency > 0:
            raise ModelError(f"frequency {frequency!r} is not positive")
        rate = rate or max(256e3, 64 * frequency)
        settle = max(settle, 4 / frequency)
        times = np.arange(int(round((settle + periods / frequency) * rate)) + 1) / rate
        output, _ = self.simulate(amplitude * np.sin(2 * np.pi * frequency * times), rate, mode,
                                  settled_at=amplitude, frequency=frequency)
        return thd(Waveform(times, output), frequency, times[-1], periods=periods)

    def step_response(self, mode, low=10e-3, high=100e-3, frequency=FREQUENCY, rate=64e3,
                      before=20e-3, hold_high=40e-3, hold_low=160e-3):
        """Attack and release times in s, as the step bench measures them."""
        up, down = before, before + hold_high
        stop = down + hold_low
        times = np.arange(int(round(stop * rate)) + 1) / rate
        amplitude = np.where((times >= up) & (times < down), high, low)
        output, _ = self.simulate(amplitude * np.sin(2 * np.pi * frequency * times), rate, mode,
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
            "noise": channel.noise.to_dict()}

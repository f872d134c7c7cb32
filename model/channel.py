# ---------------------------------------------------------------------------
# channel.py   thresholds, trim and input noise of the channel
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

SHUNT_OHM  = 10e9
TARGET_A   = 3.5e-9
BITS       = 5
CODES      = 1 << BITS
MID_CODE   = CODES // 2

# Nominal design values (sense channel architecture, sections 3 and 4.4).
# Ithresh serves the ideal array of the tests, and the out_stage sink bounds
# M3 just below the fold, where out would otherwise rise before n0 folds.
BASE_A     = 2.5e-9
LSB_A      = 62.5e-12
OUT_SINK_A = 2.5e-9


class ModelError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Thresholds
# ---------------------------------------------------------------------------

# The copy of the sensor current meets Ithresh at n0. Just below Ith,high
# dh_core returns the leakage of M6 (through M7 and M9, less the gate current
# that M3 and M6 draw) into n0, and the sensor shunt takes V(iin) / 10 GOhm
# from the input before it reaches the diode.
def ith_high(ithresh, ratio, vin, leakage=0.0, shunt=SHUNT_OHM):
    return (ithresh - leakage) / ratio - vin / shunt


# In the high state dh_core returns Iwidth into n0 through M6, M7 and M9.
def ith_low(ithresh, iwidth, ratio, vin, feedback=1.0, shunt=SHUNT_OHM):
    return (ithresh - feedback * iwidth) / ratio - vin / shunt


def nominal_ithresh(code):
    return BASE_A + code * LSB_A


# ---------------------------------------------------------------------------
# Blocks as simulated
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Mirror:
    """Input mirror swept in diode current, with n0 held at the fold."""

    diode: np.ndarray
    copy:  np.ndarray
    vin:   np.ndarray

    def at_copy(self, copy):
        """Mirror ratio and V(iin) where the copy carries the given current."""
        if not np.all(np.diff(self.copy) > 0):
            raise ModelError("the mirror's copy current does not rise with its diode current")
        if not self.copy[0] <= copy <= self.copy[-1]:
            raise ModelError(f"copy current {copy * 1e9:.3f} nA lies outside the mirror sweep "
                             f"({self.copy[0] * 1e9:.3f} to {self.copy[-1] * 1e9:.3f} nA)")
        diode = float(np.interp(copy, self.copy, self.diode))
        return copy / diode, float(np.interp(copy, self.copy, self.vin))


@dataclass(frozen=True)
class Array:
    """ith_dac as its stacks, each read on and off with n0 high."""

    base_low:  float
    base_high: float
    on:        tuple
    off:       tuple

    # Codes from 16 take the base from the run at code 16 and the others
    # from the run at code 15, because the gate current of the bits that are
    # on loads the array's diode and moves the base by a few pA.
    def ithresh(self, code):
        if not 0 <= code < CODES:
            raise ModelError(f"code {code} outside 0 to {CODES - 1}")
        base = self.base_high if code >> (BITS - 1) & 1 else self.base_low
        return base + sum(self.on[bit] if code >> bit & 1 else self.off[bit] for bit in range(BITS))

    @classmethod
    def ideal(cls, base=BASE_A, lsb=LSB_A):
        on = tuple(lsb * (1 << bit) for bit in range(BITS))
        return cls(base, base, on, (0.0,) * BITS)


# The array is read with n0 high. scale carries it to the fold, as the ratio
# of the sink at code 16 at the fold to the sink there with n0 high.
@dataclass(frozen=True)
class Channel:
    array:    Array
    mirror:   Mirror
    scale:    float = 1.0
    leakage:  float = 0.0
    iwidth:   float = 2.0e-9
    feedback: float = 1.0
    m3:       float = 0.0
    shunt:    float = SHUNT_OHM

    def ithresh(self, code):
        return self.array.ithresh(code) * self.scale

    def ith_high(self, code):
        if self.m3 >= OUT_SINK_A:
            raise ModelError(f"M3 carries {self.m3 * 1e12:.1f} pA just below the fold, as much as the "
                             f"out_stage sink, so out is high before the cell flips")
        ithresh = self.ithresh(code)
        ratio, vin = self.mirror.at_copy(ithresh - self.leakage)
        return ith_high(ithresh, ratio, vin, self.leakage, self.shunt)

    def ith_low(self, code):
        ithresh = self.array.ithresh(code)
        ratio, vin = self.mirror.at_copy(ithresh - self.feedback * self.iwidth)
        return ith_low(ithresh, self.iwidth, ratio, vin, self.feedback, self.shunt)

    def curve(self):
        return [self.ith_high(code) for code in range(CODES)]


# ---------------------------------------------------------------------------
# Trim
# ---------------------------------------------------------------------------

def ideal_code(curve, target=TARGET_A):
    return min(range(len(curve)), key=lambda code: abs(curve[code] - target))


# Each trial sets the bit under test and applies the target current. A high
# out means Ith,high lies below the target, so the bit stays set, and the
# search lands on the last code below the target.
def sar_code(curve, target=TARGET_A, bits=BITS):
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if curve[trial] < target:
            code = trial
    return code


def step_at(curve, code):
    """Mean step of Ith,high on either side of a code."""
    low, high = max(code - 1, 0), min(code + 1, len(curve) - 1)
    return (curve[high] - curve[low]) / (high - low)


def error_pct(value, target=TARGET_A):
    return (value - target) / target * 100


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def pole_frequency(frequency, gain):
    """First frequency at which the gain has fallen by 3 dB."""
    magnitude = np.abs(np.asarray(gain))
    below = np.flatnonzero(magnitude <= magnitude[0] / math.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise ModelError("the gain does not fall by 3 dB inside the frequency range")
    upper = below[0]
    lower = upper - 1
    level = math.log(magnitude[0] / math.sqrt(2))
    weight = (math.log(magnitude[lower]) - level) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    return math.exp(math.log(frequency[lower]) + weight * (math.log(frequency[upper]) - math.log(frequency[lower])))


# The output noise is integrated as it stands, so the input pole shapes it,
# and is referred to the input by the low-frequency gain. Above the last
# point the density is taken to fall as one pole, which adds S(f) f there.
def input_noise_rms(frequency, output_density, gain):
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(output_density, dtype=float) ** 2
    if frequency.size < 2 or not np.all(np.diff(frequency) > 0):
        raise ModelError("noise frequencies must rise")
    if not np.all(np.isfinite(power)):
        raise ModelError("the noise density holds a value that is not finite")
    total = np.trapezoid(power, frequency) + power[-1] * frequency[-1]
    return math.sqrt(total) / abs(gain[0])


def white_noise_rms(density, pole):
    """A white density through one pole, integrated to infinity."""
    return density * math.sqrt(math.pi / 2 * pole)

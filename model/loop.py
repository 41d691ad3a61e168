# ----------------------------------------------------------------------------
#  loop.py    charge-pump loop equations
# ----------------------------------------------------------------------------

import math

import numpy as np


def transimpedance(freq, r1, c1, c2, r3, c3):
    """Pump current to vctrl of the R1 C1 C2 R3 C3 network, in Ohm."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    zero_branch = r1 + 1 / (s * c1)
    pole_branch = r3 + 1 / (s * c3)
    pump_node = 1 / (1 / zero_branch + s * c2 + 1 / pole_branch)
    return pump_node / (1 + s * r3 * c3)


def open_loop(freq, icp, zt, kvco, divide, delay=0.0):
    """Open-loop gain: Icp / 2pi * Zt * 2pi KVCO / s / N, with the PFD's delay.

    icp in A, zt in Ohm at freq, kvco in Hz/V.
    """
    freq = np.asarray(freq, dtype=float)
    s = 2j * math.pi * freq
    return icp * np.asarray(zt) * kvco / (s * divide) * np.exp(-s * delay)


def crossover(freq, gain):
    """Unity-gain frequency and phase margin in degrees of a sampled open-loop gain.

    The gain must fall through 1 once inside the grid; the crossing is
    interpolated on log frequency and log magnitude.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain)
    magnitude = np.abs(gain)
    above = magnitude >= 1
    if not above[0] or above[-1]:
        raise ValueError("open-loop gain does not cross unity inside %.3g to %.3g Hz"
                         % (freq[0], freq[-1]))
    index = int(np.argmin(above)) - 1
    if not above[: index + 1].all() or above[index + 1:].any():
        raise ValueError("open-loop gain crosses unity more than once")
    share = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
    f_unity = math.exp(math.log(freq[index])
                       + share * (math.log(freq[index + 1]) - math.log(freq[index])))
    phase = np.unwrap(np.angle(gain))
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    return f_unity, 180.0 + math.degrees(phase_at)

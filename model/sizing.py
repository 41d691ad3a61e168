# ----------------------------------------------------------------------------
#  sizing.py    per-band sizing of the MIM bank and varactors
# ----------------------------------------------------------------------------
# Port of the per-band routine in "Analysis and Design of a Voltage-Controlled
# Oscillator for Multiple Frequency Bands Applications", section 3.2.3 (design
# of the fixed-capacitor bank and the varactor bank). Capacitances are per
# side of the differential tank, so a side resonates with half the coil.

import math
from dataclasses import dataclass

# tank plan at typical
COIL_DIFF    = 2.0e-9
F_BAND_TOP   = 3.45e9
F_BAND_LOW   = 2.95e9
BANDS        = 16
KVCO         = 100e6
WINDOW       = 0.8
TRIM_NOMINAL = 8


@dataclass(frozen=True)
class Band:
    frequency: float
    c_total: float
    c_max: float
    c_min: float
    c_var: float
    c_fixed: float

    @property
    def slope(self):
        """Varactor slope per side over the window, F/V."""
        return self.c_var / WINDOW


def side_capacitance(frequency, coil):
    """Per-side capacitance that resonates with a differential coil."""
    if coil is None or frequency is None:
        raise ValueError("frequency and coil value are both needed")
    if not (coil > 0 and frequency > 0) or math.isinf(coil) or math.isinf(frequency):
        raise ValueError("frequency and coil must be finite and positive")
    omega = 2 * math.pi * frequency
    return 2.0 / (omega * omega * coil)


def size_band(frequency, coil, kvco=KVCO, window=WINDOW):
    """Tank capacitance at the two control extremes of one band.

    The band spans kvco * window, centred on frequency. The largest
    capacitance belongs to the low control extreme (lowest frequency).
    """
    if kvco is None or window is None or not (kvco > 0 and window > 0):
        raise ValueError("kvco and window must be positive")
    half_span = 0.5 * kvco * window
    if half_span >= frequency:
        raise ValueError("band span exceeds its frequency")
    c_max = side_capacitance(frequency - half_span, coil)
    c_min = side_capacitance(frequency + half_span, coil)
    c_total = side_capacitance(frequency, coil)
    c_var = c_max - c_min
    return Band(frequency, c_total, c_max, c_min, c_var, c_total - c_var)


def band_frequencies(coil=COIL_DIFF, top=F_BAND_TOP, low=F_BAND_LOW, count=BANDS):
    """Centre frequencies of a binary bank, band 0 at top, in equal capacitance steps."""
    if count < 2 or not top > low:
        raise ValueError("need two bands or more and top above low")
    first = side_capacitance(top, coil)
    last = side_capacitance(low, coil)
    step = (last - first) / (count - 1)
    return [1.0 / (2 * math.pi * math.sqrt((first + k * step) * coil / 2.0))
            for k in range(count)]


@dataclass(frozen=True)
class Plan:
    bands: list
    bank_step: float
    unit_slope: float
    base_units: int
    bit_units: tuple
    needed_units: tuple


def plan(unit_slope, coil=COIL_DIFF, kvco=KVCO, window=WINDOW, trim=TRIM_NOMINAL):
    """Varactor units for the always-on group and each bank bit, and the
    bank's capacitance step per band, for a unit of the given slope (F/V per side).

    The trim holds trim units at typical, so they come off the base group.
    """
    if unit_slope is None or not unit_slope > 0:
        raise ValueError("unit slope must be positive")
    bands = [size_band(f, coil, kvco, window) for f in band_frequencies(coil)]
    needed = tuple(band.slope / unit_slope for band in bands)
    per_band = (needed[-1] - needed[0]) / (len(bands) - 1)
    base = round(needed[0] - trim)
    if base < 0:
        raise ValueError("trim alone exceeds the slope of the top band")
    bits = tuple(round(per_band * 2 ** k) for k in range(4))
    bank_step = (bands[-1].c_total - bands[0].c_total) / (len(bands) - 1)
    return Plan(bands, bank_step, unit_slope, base, bits, needed)


def main():
    import argparse
    parser = argparse.ArgumentParser(description="size the VCO bank")
    parser.add_argument("unit_slope_ff", type=float, help="varactor unit slope, fF/V per side")
    args = parser.parse_args()
    result = plan(args.unit_slope_ff * 1e-15)
    print("band  f_mid_ghz  c_total_pf  c_var_ff  slope_ff_per_v  units")
    for index, band in enumerate(result.bands):
        print("%4d  %9.4f  %10.4f  %8.2f  %14.2f  %5.2f" % (
            index, band.frequency / 1e9, band.c_total * 1e12, band.c_var * 1e15,
            band.slope * 1e15, result.needed_units[index]))
    print("bank step per band   %.2f fF" % (result.bank_step * 1e15))
    print("base units           %d" % result.base_units)
    print("units per bank bit   %s" % (result.bit_units,))


if __name__ == "__main__":
    main()

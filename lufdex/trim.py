from dataclasses import dataclass

import numpy as np

from . import channel, frame, reference
from .timing import Length

TRIM_TEMP_C = 27.0
TRIM_VDD_V = 1.2
CODES = (8, 23)  # complementary, so the DAC adds exactly opposite currents
FULL_CODE = 31


@dataclass
class TrimResult:
    code_i: int
    code_q: int
    bins: dict  # code -> complex offset bin (V) read at the valid instant


def interpolate_code(code_a: int, value_a: float, code_b: int, value_b: float) -> int:
    """Code that brings a linear offset-against-code line through zero, rounded and clamped."""
    if code_a == code_b:
        raise ValueError("two different codes are needed")
    slope = (value_b - value_a) / (code_b - code_a)
    if slope == 0 or not np.isfinite(slope):
        raise ValueError("the trim has no effect on the offset")
    code = code_a - value_a / slope
    return int(np.clip(np.rint(code), 0, FULL_CODE))


def mid_scale_bin(bins: dict) -> complex:
    """Offset bin interpolated to the mid-scale code 15.5, where the DAC adds nothing."""
    (code_a, value_a), (code_b, value_b) = sorted(bins.items())
    share = (15.5 - code_a) / (code_b - code_a)
    return value_a + share * (value_b - value_a)


def carrier_gain(bins, test_frame: frame.Frame, silent: int, carrier: int) -> float:
    """Output volts per volt-second of the unit-coefficient reference, from one carrier symbol."""
    ideal = reference.bins(test_frame.times, test_frame.volts, test_frame.length, 1, test_frame.symbols)
    if abs(ideal[carrier]) == 0:
        raise ValueError("the carrier symbol carries nothing at bin 1")
    return abs(bins[carrier] - bins[silent]) / abs(ideal[carrier])


def run_trim(length: Length, header: str, netlist, folder, k=1, prefix="trim",
             solver: channel.Solver = channel.REFERENCE) -> TrimResult:
    """Codes A and B on two shorted symbols of one run; the code of each side brings its line through zero."""
    conditions = channel.Conditions(header, temp=TRIM_TEMP_C, vdd=TRIM_VDD_V)
    vdd = conditions.supply()

    run = channel.Run(length, k=k, trim_i=CODES, trim_q=CODES, symbols=2)
    waves = channel.simulate(run, conditions, netlist, folder, f"{prefix}_codes", solver)
    values, _ = channel.read_bins(waves, length, 2, vdd)
    bins = {CODES[0]: values[0], CODES[1]: values[1]}

    code_i = interpolate_code(CODES[0], bins[CODES[0]].real, CODES[1], bins[CODES[1]].real)
    code_q = interpolate_code(CODES[0], bins[CODES[0]].imag, CODES[1], bins[CODES[1]].imag)
    return TrimResult(code_i, code_q, bins)

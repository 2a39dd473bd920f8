import numpy as np
from scipy import linalg


def _check(reference, measured):
    reference = np.asarray(reference, dtype=complex)
    measured = np.asarray(measured, dtype=complex)
    if reference.shape != measured.shape or reference.ndim != 1:
        raise ValueError("reference and measured bins must be equal-length vectors")
    if reference.size < 2:
        raise ValueError("at least two bins are needed for a gain fit")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(measured))):
        raise ValueError("bins must be finite")
    if not np.any(reference):
        raise ValueError("the reference is all zero")
    return reference, measured


def fit_gain(reference, measured) -> complex:
    """Least-squares complex gain g of measured = g reference. Offset is not removed."""
    reference, measured = _check(reference, measured)
    solution, _, _, _ = linalg.lstsq(reference[:, None], measured)
    return complex(solution[0])


def sndr_evm(reference, measured):
    """(SNDR in dB, EVM in %, gain) with every residual, offset included, counted as error."""
    reference, measured = _check(reference, measured)
    gain = fit_gain(reference, measured)
    wanted = gain * reference
    error = measured - wanted
    signal_power = float(np.sum(np.abs(wanted) ** 2))
    error_power = float(np.sum(np.abs(error) ** 2))
    if error_power == 0.0:
        return float("inf"), 0.0, gain
    if signal_power == 0.0:
        return float("-inf"), float("inf"), gain
    sndr = 10 * np.log10(signal_power / error_power)
    evm = 100 * np.sqrt(error_power / signal_power)
    return float(sndr), float(evm), gain


def input_offset_v(bin_error_v: float, gain_per_vs: float, useful_s: float) -> float:
    """Input offset that gives bin_error_v at full-scale coefficient: dV / (g T_u)."""
    if gain_per_vs == 0 or useful_s <= 0:
        raise ValueError("gain and useful time must be non-zero")
    return bin_error_v / (gain_per_vs * useful_s)


def worst_magnitude(values) -> float:
    """Largest magnitude of a set of figures."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(np.max(np.abs(values)))

import numpy as np

from .timing import Length


def pwl_integral(times: np.ndarray, volts: np.ndarray, start: float, stop: float) -> float:
    """Exact integral of a piecewise-linear waveform from start to stop (zero outside it)."""
    if stop < start:
        raise ValueError("stop before start")
    grid = np.concatenate(([start], times[(times > start) & (times < stop)], [stop]))
    values = np.interp(grid, times, volts, left=0.0, right=0.0)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def coefficients(points: int, k: int) -> np.ndarray:
    """cos - j sin of each useful piece, as the two coefficient paths carry them."""
    n = np.arange(points)
    return np.cos(2 * np.pi * k * n / points) - 1j * np.sin(2 * np.pi * k * n / points)


def bins(times, volts, length: Length, k: int, symbols: int, p0_edge_s: float = 0.0) -> np.ndarray:
    """Reference bin (I + jQ) of each symbol in volt-seconds."""
    weights = coefficients(length.points, k)
    result = np.zeros(symbols, dtype=complex)
    for symbol in range(symbols):
        for piece in range(length.points):
            start = length.piece_start(p0_edge_s, symbol, piece)
            area = pwl_integral(times, volts, start, start + length.piece_s)
            result[symbol] += weights[piece] * area
    return result

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import channel, frame, metrics, reference, runlog, trim
from . import model_decks as decks
from .bench import CASES, TRIM
from .timing import EDGE_S, READ_SHARE, Length

ROOT = channel.ROOT
MODEL_SOURCES = [ROOT / "model" / "lufdex_model_frame.sv", ROOT / "model" / "lufdex_model.sv",
                 ROOT / "rtl" / "lufdex_seq.sv"]

SYMBOLS = 4               # transistor symbols compared with the model
BIN = 1
REQUIRED_SNDR_DB = 3.0    # BPSK at rate 1/2
LEVELS_DB = np.arange(-48.0, 25.0, 3.0)
NOISE_SEED = 1
INPUT_STEP_S = 0.5e-9
GAIN_AT_SWING = 10.0      # OTA incremental gain that marks the end of the output swing
GFS_SPAN_V = 0.1          # G_fs is the secant of the full-scale transfer over +/- this input
PARALLEL_RUNS = 2
INPUT_LIMIT_V = 0.3       # largest differential input peak the channel is rated for


class ModelError(RuntimeError):
    pass


# NGSPICE BLOCK RUNS

def run_decks(jobs: list, folder: Path) -> dict:
    """Run (name, deck text) pairs, two at a time, and return each one's figures by name.

    Every run must exit cleanly and leave a log with no error or failed measure.
    """
    results, running, waiting = {}, [], list(jobs)
    while waiting or running:
        while waiting and len(running) < PARALLEL_RUNS:
            name, text = waiting.pop(0)
            deck_path = folder / f"{name}.sp"
            deck_path.write_text(text)
            log = open(folder / f"{name}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, env=os.environ.copy())
            running.append((name, process, log))
        name, process, log = running.pop(0)
        code = process.wait()
        log.close()
        runlog.check(folder / f"{name}.log")
        if code != 0:
            raise ModelError(f"{name}: ngspice exited with {code}")
        results[name] = parse_figures((folder / f"{name}.log").read_text(errors="replace"))
    return results


def parse_figures(text: str) -> dict:
    figures = {}
    for line in text.splitlines():
        if not line.startswith("figure "):
            continue
        words = line.split()
        if len(words) != 3:
            raise ModelError(f"unreadable figure line: {line}")
        try:
            figures[words[1]] = float(words[2])
        except ValueError:
            raise ModelError(f"unreadable figure line: {line}") from None
    return figures


def read_table(path: Path, columns: int) -> tuple:
    """Names and rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise ModelError(f"{path}: no data")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: unreadable row") from None
    if rows.ndim != 2 or rows.shape[1] != columns or len(names) != columns:
        raise ModelError(f"{path}: expected {columns} columns")
    if not np.all(np.isfinite(rows)):
        raise ModelError(f"{path}: non-finite values")
    return names, rows


def _need(figures: dict, name: str) -> float:
    if name not in figures:
        raise ModelError(f"no figure {name} in the log")
    return figures[name]


# PARAMETER EXTRACTION

def coefficient_parameters(figures: dict, length: int) -> dict:
    """V_c, a and the relative levels from the line differences of both paths and both signs."""
    differences = np.zeros(decks.SELECTS)
    centres = []
    for select in range(decks.SELECTS):
        for side in ("i", "q"):
            positive = _need(figures, f"d{side}{length}_{select}_0")
            negative = _need(figures, f"d{side}{length}_{select}_1")
            differences[select] += (positive - negative) / 4
            centres += [_need(figures, f"cm{side}{length}_{select}_{sign}") for sign in (0, 1)]
    span = differences[0]
    if span <= 0:
        raise ModelError(f"full-scale line difference at {length} points is {span:g} V")
    levels = differences / span
    if np.any(np.diff(levels) >= 0):
        raise ModelError(f"coefficient levels at {length} points do not fall with the select: {levels}")
    return {"vc": float(np.mean(centres)), "span": float(span), "levels": levels}


def line_voltages(coefficients: dict) -> dict:
    """(cp, cn) of each (length, select) at the positive sign: V_c +- (a/2) m."""
    result = {}
    for length, values in coefficients.items():
        for select, level in enumerate(values["levels"]):
            half = values["span"] / 2 * level
            result[(length, select)] = (values["vc"] + half, values["vc"] - half)
    return result


def coefficient_delay(time_s: np.ndarray, current: np.ndarray, start_s: float, half_s: float,
                      ideal: np.ndarray) -> tuple:
    """(delay, zero-coefficient current) fitted to the product current of a coefficient path.

    ideal holds the output current of each half piece from start_s - 2 half_s on, with the
    zero-coefficient current taken out. Chop switches between the halves of every piece, so the
    quad current runs on with the old coefficient and the new chop sign for the delay: each
    half lacks (O_h + O_h-1) delay at a chop edge and (O_h - O_h-1) delay otherwise, which a
    least-squares fit to the measured half-piece means gives.
    """
    ideal = np.asarray(ideal, dtype=float)
    base = mean_current(time_s, current, start_s - 4 * half_s, start_s)
    starts = start_s + (np.arange(ideal.size) - 2) * half_s
    measured = np.array([mean_current(time_s, current, start, start + half_s) for start in starts]) - base
    jumps = np.array([ideal[half] + ideal[half - 1] if half % 2 else ideal[half] - ideal[half - 1]
                      for half in range(1, ideal.size)])
    if not np.any(jumps):
        raise ModelError("the coefficient path never switches")
    shortfall = (measured - ideal)[1:]
    delay = -float(np.sum(shortfall * jumps) / np.sum(jumps * jumps)) * half_s
    if delay < 0:
        raise ModelError(f"the coefficient path leads by {-delay:g} s")
    return delay, base


def charge_share(time_s: np.ndarray, output_v: np.ndarray, windows: tuple, capacitor: float,
                 current_change: float) -> float:
    """Share of a product current step that reaches C_I, from the output slopes before and after."""
    slopes = []
    for start, stop in windows:
        inside = (time_s > start) & (time_s < stop)
        if np.count_nonzero(inside) < 3:
            raise ModelError("too few points in an integration window")
        slopes.append(np.polyfit(time_s[inside], output_v[inside], 1)[0])
    if current_change == 0:
        raise ModelError("the product current does not change")
    return float(capacitor * (slopes[0] - slopes[1]) / current_change)


def mean_current(time_s: np.ndarray, current: np.ndarray, start_s: float, stop_s: float) -> float:
    """Mean of a sampled current over a window, by the trapezoidal rule."""
    if start_s < time_s[0] or stop_s > time_s[-1] or stop_s <= start_s:
        raise ModelError("the record does not cover the window")
    inside = (time_s > start_s) & (time_s < stop_s)
    times = np.concatenate(([start_s], time_s[inside], [stop_s]))
    values = np.interp(times, time_s, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop_s - start_s))


def trim_and_offset(code15: float, chopped: float, code16: float) -> tuple:
    """Trim unit and residual current after the chop, both in the product current's sign.

    The DAC adds (2 code - 31) I_u after the chop swap, and the chop reverses everything ahead
    of it, so the mean of the two chop states at code 15 is the residual plus -I_u.
    """
    unit = (code16 - code15) / 2
    if unit == 0:
        raise ModelError("the trim code does not move the current")
    offset = (code15 + chopped) / 2 + unit
    return unit, offset


def product_table(input_v: np.ndarray, measured: np.ndarray, unit: float, offset: float) -> np.ndarray:
    """Transfer at chop 0 with the DAC's code-15 current and the residual taken out."""
    expected = decks.PRODUCT_START_V + decks.PRODUCT_STEP_V * np.arange(decks.PRODUCT_POINTS)
    if input_v.shape != expected.shape or np.max(np.abs(input_v - expected)) > 1e-9:
        raise ModelError("the transfer was not swept on the model's input grid")
    return measured + unit - offset


def ota_gain_and_swing(input_v: np.ndarray, output_v: np.ndarray, least_gain: float = GAIN_AT_SWING) -> tuple:
    """DC gain at the balance point and the smaller output reached with the gain above least_gain."""
    if len(input_v) < 5 or np.any(np.diff(input_v) <= 0):
        raise ModelError("the OTA sweep must rise in at least five points")
    slope = np.abs(np.diff(output_v) / np.diff(input_v))
    middle = np.abs(output_v[:-1] + output_v[1:]) / 2
    centre = int(np.argmin(middle))
    gain = slope[centre]
    if gain < least_gain:
        raise ModelError(f"OTA gain {gain:g} is below {least_gain:g}")
    ends = []
    for direction in (-1, 1):
        index = centre
        while 0 <= index + direction < len(slope) and slope[index + direction] >= least_gain:
            index += direction
        if index + direction < 0 or index + direction >= len(slope):
            raise ModelError("the OTA sweep ends before the output swing does")
        ends.append(abs(output_v[index + (1 if direction > 0 else 0)]))
    return float(gain), float(min(ends))


def noise_at(frequency_hz: np.ndarray, density: np.ndarray, at_hz: float) -> float:
    """Density at one frequency, interpolated on log scales."""
    if at_hz < frequency_hz[0] or at_hz > frequency_hz[-1]:
        raise ModelError(f"{at_hz:g} Hz is outside the noise sweep")
    if np.any(density <= 0):
        raise ModelError("noise density must be positive")
    return float(np.exp(np.interp(np.log(at_hz), np.log(frequency_hz), np.log(density))))


def table_gain(table: np.ndarray, span_v: float = GFS_SPAN_V) -> float:
    """Secant of one transfer row over +/- span_v, in A/V."""
    grid = decks.PRODUCT_START_V + decks.PRODUCT_STEP_V * np.arange(decks.PRODUCT_POINTS)
    return float((np.interp(span_v, grid, table) - np.interp(-span_v, grid, table)) / (2 * span_v))


def nominal_parameters(vdd: float = 1.2) -> dict:
    """The model's built-in design values, as a parameter set."""
    ideal = (1.0, 0.924, 0.707, 0.383, 0.0)
    grid = decks.PRODUCT_START_V + decks.PRODUCT_STEP_V * np.arange(decks.PRODUCT_POINTS)
    parameters = {"vdd": vdd, "product_start": decks.PRODUCT_START_V, "product_step": decks.PRODUCT_STEP_V}
    for length, gain, unit, capacitor in ((8, 24e-6, 6e-9, 2e-12), (16, 12e-6, 3e-9, 4e-12)):
        parameters.update({f"vc_{length}": 0.55, f"span_{length}": 0.06})
        parameters.update({f"level{select}_{length}": ideal[select] for select in range(1, decks.SELECTS)})
        parameters.update({f"trim_unit_{length}": unit, f"offset_i_{length}": 0.0, f"offset_q_{length}": 0.0,
                           f"ci_{length}": capacitor, f"ota_gain_{length}": 1e6, f"swing_{length}": 0.3,
                           f"noise_full_{length}": 0.0, f"noise_zero_{length}": 0.0,
                           f"coeff_delay_{length}": 0.0, f"sum_share_{length}": 1.0})
    for length, gain in ((8, 24e-6), (16, 12e-6)):
        for select in range(decks.SELECTS):
            for point, input_v in enumerate(grid):
                parameters[f"product{length}_level{select}_point{point:02d}"] = gain * ideal[select] * input_v
    return parameters


def parameter_lines(parameters: dict) -> str:
    lines = [f"{name} {value:.9e}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def parameter_names() -> list:
    """Every name the model reads, in its own order."""
    names = ["vdd", "product_start", "product_step"]
    for length in decks.LENGTHS:
        names += [f"{name}_{length}" for name in
                  ("vc", "span", "level1", "level2", "level3", "level4", "trim_unit", "offset_i",
                   "offset_q", "ci", "ota_gain", "swing", "noise_full", "noise_zero", "coeff_delay",
                   "sum_share")]
    for length in decks.LENGTHS:
        for select in range(decks.SELECTS):
            names += [f"product{length}_level{select}_point{point:02d}" for point in range(decks.PRODUCT_POINTS)]
    return names


def _row(table: np.ndarray, input_v: float) -> float:
    grid = decks.PRODUCT_START_V + decks.PRODUCT_STEP_V * np.arange(decks.PRODUCT_POINTS)
    return float(np.interp(input_v, grid, table))


def block_runs(header: str, netlist: Path, folder: Path, vdd: float) -> dict:
    """All block runs at the corner; returns the model's parameters by name."""
    # LINE LEVELS, THEN TRANSFER AND COEFFICIENT PATH
    figures = run_decks([("model_coeff", decks.coeff_deck(header, netlist, vdd))], folder)["model_coeff"]
    coefficients = {length: coefficient_parameters(figures, length) for length in decks.LENGTHS}
    lines_v = line_voltages(coefficients)
    figures = run_decks([("model_mult", decks.mult_deck(header, netlist, vdd, lines_v, folder)),
                         ("model_path", decks.path_deck(header, netlist, vdd, folder))], folder)["model_mult"]
    tables, units, offsets = {}, {}, {}
    for length in decks.LENGTHS:
        units[length], offsets[length] = trim_and_offset(_need(figures, f"id{length}_code15"),
                                                          _need(figures, f"id{length}_chopped"),
                                                          _need(figures, f"id{length}_code16"))
    for select in range(decks.SELECTS):
        _, rows = read_table(folder / f"model_product{select}.txt", 4)
        for column, length in ((2, 8), (3, 16)):
            tables[(length, select)] = product_table(rows[:, 0], -2 * rows[:, column], units[length], offsets[length])

    # The path's mean at zero coefficient, over a chop period, holds the residual current that
    # the chop leaves, which the DC transfer cannot show.
    _, rows = read_table(folder / "model_path.txt", 3)
    delays, residuals = {}, {}
    for length, column in ((8, 1), (16, 2)):
        zero = _row(tables[(length, decks.SELECTS - 1)], decks.PATH_INPUT_V)
        ideal = [0.0, 0.0]
        for select, negative in decks.sequence(length, decks.PATH_PIECES):
            ideal += 2 * [(-1) ** negative * (_row(tables[(length, select)], decks.PATH_INPUT_V) - zero)]
        ideal += [0.0, 0.0]
        half = 0.5e-9 * decks.PIECE_NS[length]
        delays[length], base = coefficient_delay(rows[:, 0], -2 * rows[:, column], 1e-9 * decks.PATH_SETTLE_NS,
                                                 half, np.array(ideal))
        residuals[length] = base + units[length]

    # INTEGRATOR, CHAIN AND NOISE
    results = run_decks([("model_chain", decks.chain_deck(header, netlist, vdd, lines_v, folder)),
                         ("model_integ", decks.integ_deck(header, netlist, vdd, folder)),
                         ("model_noise", decks.noise_deck(header, netlist, vdd, lines_v, folder))], folder)
    figures = results["model_integ"]
    _, rows = read_table(folder / "model_ota.txt", 4)
    otas = {8: ota_gain_and_swing(rows[:, 0], rows[:, 2]), 16: ota_gain_and_swing(rows[:, 0], rows[:, 3])}
    _, rows = read_table(folder / "model_chain.txt", 3)
    shares = {}
    flip = 1e-9 * (decks.CHAIN_RESET_NS + decks.CHAIN_PHASE_NS)
    margin = 30e-9
    windows = ((1e-9 * decks.CHAIN_RESET_NS + margin, flip - 10e-9), (flip + margin, flip + 1e-9 * decks.CHAIN_PHASE_NS - 10e-9))
    for length, column in ((8, 1), (16, 2)):
        change = _row(tables[(length, 0)], decks.PATH_INPUT_V) - _row(tables[(length, 0)], -decks.PATH_INPUT_V)
        shares[length] = charge_share(rows[:, 0], rows[:, column], windows, _need(figures, f"ci{length}"), change)
    noise = {}
    for length in decks.LENGTHS:
        bin_hz = BIN / Length(length).useful_s
        for name in ("full", "zero"):
            _, rows = read_table(folder / f"model_noise{length}_{name}.txt", 2)
            # The sense source reads the ammeter current, and the product current is twice it.
            noise[(length, name)] = 2 * noise_at(rows[:, 0], rows[:, 1], bin_hz)

    parameters = {"vdd": vdd, "product_start": decks.PRODUCT_START_V, "product_step": decks.PRODUCT_STEP_V}
    for length in decks.LENGTHS:
        values = coefficients[length]
        parameters[f"vc_{length}"] = values["vc"]
        parameters[f"span_{length}"] = values["span"]
        for select in range(1, decks.SELECTS):
            parameters[f"level{select}_{length}"] = float(values["levels"][select])
        parameters[f"trim_unit_{length}"] = units[length]
        parameters[f"offset_i_{length}"] = residuals[length]
        parameters[f"offset_q_{length}"] = residuals[length]
        parameters[f"ci_{length}"] = _need(figures, f"ci{length}")
        parameters[f"ota_gain_{length}"], parameters[f"swing_{length}"] = otas[length]
        parameters[f"noise_full_{length}"] = noise[(length, "full")]
        parameters[f"noise_zero_{length}"] = noise[(length, "zero")]
        parameters[f"coeff_delay_{length}"] = delays[length]
        parameters[f"sum_share_{length}"] = shares[length]
    for length in decks.LENGTHS:
        for select in range(decks.SELECTS):
            for point, value in enumerate(tables[(length, select)]):
                parameters[f"product{length}_level{select}_point{point:02d}"] = float(value)
    if list(parameters) != parameter_names():
        raise ModelError("the parameter set differs from the model's names")
    return parameters


# MODEL RUNS

def compile_model(folder: Path) -> Path:
    output = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output)] + [str(path) for path in MODEL_SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not output.exists():
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return output


def write_stimulus(path: Path, test_frame: frame.Frame, p0_edge_s: float, stop_s: float) -> None:
    """The input at the middle of each step, held from the step's start (times in ns)."""
    starts = np.arange(0.0, stop_s, INPUT_STEP_S)
    values = np.interp(starts + INPUT_STEP_S / 2 - p0_edge_s, test_frame.times, test_frame.volts)
    Path(path).write_text("".join(f"{1e9 * start:.4f} {value:.6e}\n" for start, value in zip(starts, values)))


def run_model(vvp: Path, folder: Path, name: str, stimulus: Path, parameters: Path, run: channel.Run,
              codes: tuple, scale: float = 1.0) -> np.ndarray:
    """Bins (I + jQ, V) of the model read a quarter into each valid pulse."""
    bins_path = folder / f"{name}_bins.txt"
    if bins_path.exists():
        bins_path.unlink()
    length = run.length
    arguments = [f"+lufdex_params={parameters}", f"+lufdex_seed={NOISE_SEED}",
                 f"+stimulus={stimulus}", f"+bins={bins_path}",
                 f"+first_edge_ns={1e9 * (channel.CLOCK_DELAY_S + EDGE_S / 2):.4f}",
                 f"+piece_ns={1e9 * length.piece_s:.4f}",
                 f"+release_ns={1e9 * (run.p0_edge_s - length.piece_s / 4):.4f}",
                 f"+stop_ns={1e9 * run.stop_s:.4f}", f"+read_share={READ_SHARE}", f"+scale={scale:.9e}",
                 f"+trim_i={codes[0]}", f"+trim_q={codes[1]}", f"+len16={length.len16}", f"+bin={BIN}"]
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["vvp", "-n", str(vvp)] + arguments, cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    log_text = log_path.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"FATAL|ERROR", log_text):
        raise ModelError(f"{name}: model run failed ({result.returncode}), see {log_path}")
    rows = read_rows(bins_path, 3)
    if len(rows) != run.symbols:
        raise ModelError(f"{name}: {len(rows)} reads, {run.symbols} expected")
    return rows[:, 1] + 1j * rows[:, 2]


def read_rows(path: Path, columns: int) -> np.ndarray:
    """Rows of a headerless table of numbers."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: not written")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in path.read_text().splitlines()
                         if line.strip()])
    except ValueError:
        raise ModelError(f"{path}: unreadable row") from None
    if rows.ndim != 2 or rows.shape[1] != columns or not np.all(np.isfinite(rows)):
        raise ModelError(f"{path}: expected {columns} finite columns")
    return rows


# FIGURES

def rms_magnitude(bins) -> float:
    bins = np.asarray(bins, dtype=complex)
    if bins.size == 0 or not np.all(np.isfinite(bins)):
        raise ValueError("no finite bins")
    return float(np.sqrt(np.mean(np.abs(bins) ** 2)))


def bin_delta_db(model_bins, transistor_bins) -> float:
    """Magnitude of the difference in dB between the RMS bin magnitudes of two runs."""
    model_bins = np.asarray(model_bins, dtype=complex)
    transistor_bins = np.asarray(transistor_bins, dtype=complex)
    if model_bins.shape != transistor_bins.shape:
        raise ValueError("both runs must give the same number of bins")
    model_rms, transistor_rms = rms_magnitude(model_bins), rms_magnitude(transistor_bins)
    if model_rms == 0 or transistor_rms == 0:
        raise ValueError("a run gave only zero bins")
    return float(abs(20 * np.log10(model_rms / transistor_rms)))


def dynamic_range(levels_db, sndr_db, required_db: float = REQUIRED_SNDR_DB, limit_db: float | None = None) -> tuple:
    """(lowest level, highest level, width) of the SNDR curve at required_db, in dB.

    Each end is interpolated linearly between the sweep points on either side of the crossing
    nearest the peak. The highest level is limit_db, the largest input the channel is rated
    for, where the curve is still above required_db there. A sweep that does not reach
    required_db at its low end, or at its high end with no limit, fails.
    """
    levels = np.asarray(levels_db, dtype=float)
    sndr = np.asarray(sndr_db, dtype=float)
    if levels.shape != sndr.shape or levels.size < 3:
        raise ValueError("one SNDR per level, at least three")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise")
    if not np.all(np.isfinite(sndr)):
        raise ValueError("SNDR must be finite")
    if limit_db is not None:
        inside = levels <= limit_db
        if np.count_nonzero(inside) < 2:
            raise ValueError("the sweep has fewer than two levels within the input limit")
        levels, sndr = levels[inside], sndr[inside]
    peak = int(np.argmax(sndr))
    if sndr[peak] < required_db:
        raise ValueError(f"the SNDR never reaches {required_db:g} dB")
    ends = []
    for direction in (-1, 1):
        index = peak
        while 0 <= index + direction < levels.size and sndr[index + direction] >= required_db:
            index += direction
        outer = index + direction
        if outer < 0 or outer >= levels.size:
            if direction > 0 and limit_db is not None:
                ends.append(float(limit_db))
                continue
            end = "low" if direction < 0 else "high"
            raise ValueError(f"the sweep ends above {required_db:g} dB SNDR at its {end} end")
        share = (sndr[index] - required_db) / (sndr[index] - sndr[outer])
        ends.append(float(levels[index] + share * (levels[outer] - levels[index])))
    return ends[0], ends[1], ends[1] - ends[0]


def first_symbols(test_frame: frame.Frame, symbols: int) -> frame.Frame:
    """The frame up to the P0 that reads the bin of its symbol `symbols - 1`; the source holds after it."""
    length = test_frame.length
    end = symbols * length.symbol_s + length.piece_s
    keep = test_frame.times <= end
    times = np.append(test_frame.times[keep], end + length.symbol_s)
    volts = np.append(test_frame.volts[keep], test_frame.volts[keep][-1])
    return frame.Frame(test_frame.points, times, volts, symbols, test_frame.seed)


def _figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def _print_parameters(parameters: dict) -> None:
    _figure("vdd_v", parameters["vdd"])
    for length in decks.LENGTHS:
        _figure(f"vc_{length}_v", parameters[f"vc_{length}"])
        _figure(f"span_{length}_mv", 1e3 * parameters[f"span_{length}"])
        for select in range(1, decks.SELECTS):
            _figure(f"level{select}_{length}", parameters[f"level{select}_{length}"])
        _figure(f"trim_unit_{length}_na", 1e9 * parameters[f"trim_unit_{length}"])
        _figure(f"offset_{length}_na", 1e9 * parameters[f"offset_i_{length}"])
        _figure(f"ci_{length}_pf", 1e12 * parameters[f"ci_{length}"])
        _figure(f"ota_gain_{length}_db", 20 * np.log10(parameters[f"ota_gain_{length}"]))
        _figure(f"swing_{length}_v", parameters[f"swing_{length}"])
        _figure(f"noise_full_{length}_pa_rthz", 1e12 * parameters[f"noise_full_{length}"])
        _figure(f"noise_zero_{length}_pa_rthz", 1e12 * parameters[f"noise_zero_{length}"])
        _figure(f"coeff_delay_{length}_ns", 1e9 * parameters[f"coeff_delay_{length}"])
        _figure(f"sum_share_{length}", parameters[f"sum_share_{length}"])
        row = np.array([parameters[f"product{length}_level0_point{point:02d}"]
                        for point in range(decks.PRODUCT_POINTS)])
        _figure(f"gfs_{length}_uav", 1e6 * table_gain(row))


def main() -> int:
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"error: {missing} is not set; run this through signoff", file=sys.stderr)
        return 1
    try:
        return _bench(header, netlist, folder)
    except (ModelError, channel.SimulationError, runlog.LogError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def level_sweep(vvp: Path, folder: Path, parameter_path: Path, case: frame.Frame, codes: tuple) -> list:
    """SNDR of the model over the whole frame at each level of LEVELS_DB."""
    length = case.length
    whole = channel.Run(length, trim_i=codes[0], trim_q=codes[1], frame=case, symbols=case.symbols)
    stimulus = folder / "model_frame_input.txt"
    write_stimulus(stimulus, case, whole.p0_edge_s, whole.stop_s)
    ideal = reference.bins(case.times, case.volts, length, BIN, case.symbols)
    curve = []
    for level in LEVELS_DB:
        scale = 10 ** (level / 20)
        bins = run_model(vvp, folder, "model_level", stimulus, parameter_path, whole, codes, scale)
        curve.append(metrics.sndr_evm(scale * ideal, bins)[0])
    return curve


def _bench(header: str, netlist: Path, folder: Path) -> int:
    folder.mkdir(parents=True, exist_ok=True)
    length = Length(8)
    conditions = channel.Conditions(header)
    vdd = conditions.supply()

    # BLOCK RUNS AND PARAMETER FILE
    parameters = block_runs(header, netlist, folder, vdd)
    parameter_path = folder / "model_params.txt"
    parameter_path.write_text(parameter_lines(parameters))
    _print_parameters(parameters)
    vvp = compile_model(folder)

    # TRIM, THEN THE CHANNEL BESIDE THE MODEL'S LEVEL SWEEP
    case = frame.read(CASES / "frame8.pwl")
    short = first_symbols(case, SYMBOLS)
    result = trim.run_trim(length, header, netlist, folder, solver=TRIM)
    codes = (result.code_i, result.code_q)
    _figure("trim_code_i", result.code_i)
    _figure("trim_code_q", result.code_q)
    run = channel.Run(length, trim_i=codes[0], trim_q=codes[1], frame=short, symbols=SYMBOLS)
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistor_run = pool.submit(channel.simulate, run, conditions, netlist, folder, "model_channel", TRIM)
        curve = level_sweep(vvp, folder, parameter_path, case, codes)
        waves = transistor_run.result()
    transistor, _ = channel.read_bins(waves, length, SYMBOLS, vdd)

    # MODEL ON THE SAME SYMBOLS
    stimulus = folder / "model_short_input.txt"
    write_stimulus(stimulus, short, run.p0_edge_s, run.stop_s)
    model = run_model(vvp, folder, "model_short", stimulus, parameter_path, run, codes)
    ideal = reference.bins(short.times, short.volts, length, BIN, SYMBOLS)
    for symbol in range(SYMBOLS):
        _figure(f"transistor_bin{symbol}_mv", 1e3 * abs(transistor[symbol]))
        _figure(f"model_bin{symbol}_mv", 1e3 * abs(model[symbol]))
    _figure("symbols", SYMBOLS)
    _figure("transistor_rms_bin_mv", 1e3 * rms_magnitude(transistor))
    _figure("model_rms_bin_mv", 1e3 * rms_magnitude(model))
    transistor_sndr = metrics.sndr_evm(ideal, transistor)[0]
    model_short_sndr = metrics.sndr_evm(ideal, model)[0]
    _figure("transistor_sndr_db", transistor_sndr)
    _figure("model_short_sndr_db", model_short_sndr)
    _figure("bin_delta_db", bin_delta_db(model, transistor))

    # DYNAMIC RANGE OF THE MODEL OVER THE WHOLE FRAME
    # With BPSK the clipped bins keep their sign, and the SNDR of the model settles near 13 dB
    # above the input range instead of falling to 3 dB, so the range ends at the rated input.
    limit_db = 20 * np.log10(INPUT_LIMIT_V / np.max(np.abs(case.volts)))
    low, high, width = dynamic_range(LEVELS_DB, curve, limit_db=limit_db)
    with open(folder / "model_sndr_level.csv", "w") as table:
        table.write("level_db,sndr_db\n")
        table.writelines(f"{level:g},{sndr:.4f}\n" for level, sndr in zip(LEVELS_DB, curve))
    with open(folder / "model_sndr_points.csv", "w") as table:
        table.write("source,symbols,level_db,sndr_db\n")
        table.write(f"transistors,{SYMBOLS},0,{transistor_sndr:.4f}\n")
        table.write(f"model,{SYMBOLS},0,{model_short_sndr:.4f}\n")
    with open(folder / "model_dynamic_range.csv", "w") as table:
        table.write("low_db,high_db,limit_db\n")
        table.write(f"{low:.4f},{high:.4f},{limit_db:.4f}\n")
    print("note: dr_db is an estimate, because the model's noise is a seeded random sequence sized "
          "from .noise of the multiplier", flush=True)
    _figure("model_sndr_db", float(np.interp(0.0, LEVELS_DB, curve)))
    _figure("model_peak_sndr_db", max(curve))
    _figure("dr_low_db", low)
    _figure("dr_high_db", high)
    _figure("input_limit_db", limit_db)
    _figure("dr_db", width)
    return 0


if __name__ == "__main__":
    sys.exit(main())

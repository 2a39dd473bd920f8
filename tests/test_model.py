import numpy as np
import pytest

from lufdex import channel, frame, model, model_decks, model_plot, reference
from lufdex.timing import Length


# COEFFICIENT LEVELS

def _line_figures(span, levels, centre=0.55, line_offset=0.0):
    figures = {}
    for length in model_decks.LENGTHS:
        for select, level in enumerate(levels):
            for side in ("i", "q"):
                figures[f"d{side}{length}_{select}_0"] = span * level + line_offset
                figures[f"d{side}{length}_{select}_1"] = -span * level + line_offset
                for sign in (0, 1):
                    figures[f"cm{side}{length}_{select}_{sign}"] = centre
    return figures


def test_coefficient_levels_from_line_differences():
    levels = [1.0, 0.92, 0.7, 0.38, 0.0]
    result = model.coefficient_parameters(_line_figures(0.06, levels, line_offset=1e-3), 8)
    assert result["span"] == pytest.approx(0.06)
    assert result["vc"] == pytest.approx(0.55)
    assert result["levels"] == pytest.approx(levels)
    lines = model.line_voltages({8: result})
    assert lines[(8, 0)] == pytest.approx((0.58, 0.52))
    assert lines[(8, 3)] == pytest.approx((0.55 + 0.03 * 0.38, 0.55 - 0.03 * 0.38))


def test_coefficient_levels_out_of_order_or_missing_fail():
    with pytest.raises(model.ModelError):
        model.coefficient_parameters(_line_figures(0.06, [1.0, 0.7, 0.92, 0.38, 0.0]), 8)
    with pytest.raises(model.ModelError):
        model.coefficient_parameters(_line_figures(-0.06, [1.0, 0.92, 0.7, 0.38, 0.0]), 8)
    figures = _line_figures(0.06, [1.0, 0.92, 0.7, 0.38, 0.0])
    del figures["dq8_2_1"]
    with pytest.raises(model.ModelError):
        model.coefficient_parameters(figures, 8)


# TRIM UNIT AND OFFSET

def test_trim_unit_and_residual_offset():
    # Chopped part 40 nA, residual 2 nA, unit 6 nA: code 15 adds -6 nA, code 16 +6 nA.
    chopped_part, residual, unit = 40e-9, 2e-9, 6e-9
    code15 = chopped_part + residual - unit
    chopped = -chopped_part + residual - unit
    code16 = chopped_part + residual + unit
    found_unit, found_offset = model.trim_and_offset(code15, chopped, code16)
    assert found_unit == pytest.approx(unit)
    assert found_offset == pytest.approx(residual)
    swapped_unit, _ = model.trim_and_offset(code16, chopped, code15)
    assert swapped_unit == pytest.approx(-unit)
    with pytest.raises(model.ModelError):
        model.trim_and_offset(1e-9, 1e-9, 1e-9)


def test_product_table_removes_trim_and_offset_and_checks_grid():
    grid = model_decks.PRODUCT_START_V + model_decks.PRODUCT_STEP_V * np.arange(model_decks.PRODUCT_POINTS)
    measured = 24e-6 * grid - 6e-9 + 2e-9
    table = model.product_table(grid, measured, 6e-9, 2e-9)
    assert table == pytest.approx(24e-6 * grid, abs=1e-15)
    assert model.table_gain(table) == pytest.approx(24e-6)
    with pytest.raises(model.ModelError):
        model.product_table(grid[::2], measured[::2], 6e-9, 2e-9)
    with pytest.raises(model.ModelError):
        model.product_table(grid + 0.01, measured, 6e-9, 2e-9)


# COEFFICIENT PATH AND CHAIN

def _path_current(delay, half=25e-9, base=-2e-9):
    """Product current of a path whose coefficient lags chop by `delay`, sampled every 10 ps."""
    ideal = np.array([0.0, 0.0, 2.4, 2.4, 1.7, 1.7, 0.0, 0.0, -1.7, -1.7, 0.0, 0.0]) * 1e-6
    start = 300e-9
    time = np.arange(0.0, start + 12 * half, 0.01e-9)
    index = np.floor((time - start) / half).astype(int) + 2
    index = np.clip(index, 0, ideal.size - 1)
    current = np.where(time < start - 2 * half, 0.0, ideal[index])
    chop = np.floor((time - start + half) / (2 * half)).astype(int) % 2  # toggles in mid-piece
    sign = np.where(chop == 1, -1.0, 1.0)
    late = np.clip(np.floor((time - delay - start) / half).astype(int) + 2, 0, ideal.size - 1)
    late_chop = np.floor((time - delay - start + half) / (2 * half)).astype(int) % 2
    late_sign = np.where(late_chop == 1, -1.0, 1.0)
    quad = np.where(time - delay < start - 2 * half, 0.0, ideal[late] * late_sign)
    return time, sign * quad + base, ideal, start, half


def test_coefficient_delay_recovers_a_known_delay():
    for delay in (0.5e-9, 1.2e-9):
        time, current, ideal, start, half = _path_current(delay)
        found, base = model.coefficient_delay(time, current, start, half, ideal)
        assert found == pytest.approx(delay, rel=0.05)
        assert base == pytest.approx(-2e-9, abs=1e-10)


def test_coefficient_delay_rejects_a_still_path_and_a_short_record():
    time, current, ideal, start, half = _path_current(1e-9)
    with pytest.raises(model.ModelError):
        model.coefficient_delay(time, current, start, half, np.zeros_like(ideal))
    with pytest.raises(model.ModelError):
        model.coefficient_delay(time[: time.size // 2], current[: time.size // 2], start, half, ideal)


def test_charge_share_from_two_slopes():
    time = np.arange(0.0, 700e-9, 1e-9)
    capacitor, share, current = 2e-12, 0.97, 2.4e-6
    slope = share * current / capacitor
    output = np.where(time < 500e-9, slope * (time - 300e-9), slope * (200e-9 - (time - 500e-9)))
    windows = ((330e-9, 490e-9), (530e-9, 690e-9))
    assert model.charge_share(time, output, windows, capacitor, 2 * current) == pytest.approx(share)
    assert model.charge_share(time, output, windows, capacitor, 4 * current) == pytest.approx(share / 2)
    with pytest.raises(model.ModelError):
        model.charge_share(time, output, ((330e-9, 331e-9), (530e-9, 690e-9)), capacitor, 2 * current)


# INTEGRATOR

def test_ota_gain_and_swing_of_a_tanh_stage():
    gain, limit = 500.0, 0.9
    input_v = np.arange(-0.03, 0.03 + 1e-9, 50e-6)
    output_v = -limit * np.tanh(gain * (input_v - 1e-4) / limit)
    found_gain, swing = model.ota_gain_and_swing(input_v, output_v)
    assert found_gain == pytest.approx(gain, rel=0.01)
    # The incremental gain A sech^2 falls to 10 where tanh^2 = 0.98.
    assert swing == pytest.approx(limit * np.sqrt(0.98), rel=0.01)
    with pytest.raises(model.ModelError):
        model.ota_gain_and_swing(input_v[550:650], output_v[550:650])
    with pytest.raises(model.ModelError):
        model.ota_gain_and_swing(input_v[::-1], output_v[::-1])


def test_noise_interpolates_on_log_scales_and_stays_in_range():
    frequency = np.logspace(5, 7, 21)
    density = 1e-12 * np.sqrt(1e6 / frequency)
    assert model.noise_at(frequency, density, 2.5e6) == pytest.approx(1e-12 / np.sqrt(2.5), rel=1e-6)
    with pytest.raises(model.ModelError):
        model.noise_at(frequency, density, 2e7)
    with pytest.raises(model.ModelError):
        model.noise_at(frequency, -density, 2.5e6)


# READING NGSPICE OUTPUT

def test_figure_lines_are_read_and_garbled_ones_fail():
    text = "note\nfigure ci8 2.0e-12\nfigure id8_code15 -6.5E-09\n"
    assert model.parse_figures(text) == {"ci8": 2.0e-12, "id8_code15": -6.5e-9}
    with pytest.raises(model.ModelError):
        model.parse_figures("figure ci8 none\n")
    with pytest.raises(model.ModelError):
        model.parse_figures("figure ci8\n")


def test_table_files_must_exist_and_be_whole(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" v-sweep v(dif)\n 0.1 0.1\n 0.2 0.2\n")
    names, rows = model.read_table(path, 2)
    assert names == ["v-sweep", "v(dif)"] and rows.shape == (2, 2)
    with pytest.raises(model.ModelError):
        model.read_table(path, 3)
    path.write_text(" v-sweep v(dif)\n 0.1 nan\n")
    with pytest.raises(model.ModelError):
        model.read_table(path, 2)
    with pytest.raises(model.ModelError):
        model.read_table(tmp_path / "missing.txt", 2)


# FIGURES

def test_bin_delta_db_known_answer_in_both_orders():
    transistor = np.array([0.1 + 0.02j, -0.08 + 0.05j, 0.03 - 0.11j, 0.12j])
    model_bins = 1.1 * transistor * np.exp(0.3j)
    expected = 20 * np.log10(1.1)
    assert model.bin_delta_db(model_bins, transistor) == pytest.approx(expected)
    assert model.bin_delta_db(transistor, model_bins) == pytest.approx(expected)
    assert model.bin_delta_db(transistor, transistor) == pytest.approx(0.0)
    assert model.bin_delta_db(2 * transistor, transistor) != pytest.approx(expected, abs=1.0)


def test_bin_delta_db_rejects_bad_input():
    with pytest.raises(ValueError):
        model.bin_delta_db([0.1, 0.2], [0.1, 0.2, 0.3])
    with pytest.raises(ValueError):
        model.bin_delta_db([0.0, 0.0], [0.1, 0.2])
    with pytest.raises(ValueError):
        model.bin_delta_db([np.nan, 0.1], [0.1, 0.2])


def _curve():
    levels = np.arange(-60.0, 25.0, 3.0)
    sndr = np.where(levels <= 0, levels + 41.0, 41.0 - 3.0 * levels)
    return levels, sndr


def test_dynamic_range_interpolates_both_crossings():
    levels, sndr = _curve()
    low, high, width = model.dynamic_range(levels, sndr)
    assert low == pytest.approx(-38.0)
    assert high == pytest.approx(38.0 / 3.0)
    assert width == pytest.approx(38.0 + 38.0 / 3.0)


def test_dynamic_range_ends_at_the_input_limit():
    levels, sndr = _curve()
    low, high, width = model.dynamic_range(levels, sndr, limit_db=3.4)
    assert (low, high) == pytest.approx((-38.0, 3.4))
    assert width == pytest.approx(41.4)
    low, high, _ = model.dynamic_range(levels, sndr, limit_db=40.0)
    assert high == pytest.approx(38.0 / 3.0)


def test_dynamic_range_fails_without_a_crossing():
    levels, sndr = _curve()
    with pytest.raises(ValueError):
        model.dynamic_range(levels[levels > -36], sndr[levels > -36])
    with pytest.raises(ValueError):
        model.dynamic_range(levels, np.maximum(sndr, 13.0))
    with pytest.raises(ValueError):
        model.dynamic_range(levels[::-1], sndr[::-1])
    with pytest.raises(ValueError):
        model.dynamic_range(levels, sndr - 50.0)


def test_first_symbols_keeps_the_bins_of_those_symbols():
    case = frame.build(8, seed=3, symbols=6)
    short = model.first_symbols(case, 4)
    length = Length(8)
    assert short.symbols == 4
    whole = reference.bins(case.times, case.volts, length, 1, 6)
    assert reference.bins(short.times, short.volts, length, 1, 4) == pytest.approx(whole[:4])


# MODEL IN ICARUS

def _model_run(tmp_path, parameters, symbols=3, carrier=1):
    length = Length(8)
    test_frame = frame.carrier_at(8, symbols, carrier)
    run = channel.Run(length, frame=test_frame, symbols=symbols)
    parameter_path = tmp_path / "params.txt"
    parameter_path.write_text(parameters if isinstance(parameters, str) else model.parameter_lines(parameters))
    vvp = model.compile_model(tmp_path)
    stimulus = tmp_path / "input.txt"
    model.write_stimulus(stimulus, test_frame, run.p0_edge_s, run.stop_s)
    bins = model.run_model(vvp, tmp_path, "carrier", stimulus, parameter_path, run, (16, 16))
    ideal = reference.bins(test_frame.times, test_frame.volts, length, 1, symbols)
    return bins, ideal


def test_model_bin_is_gain_over_capacitance_times_reference(tmp_path):
    parameters = model.nominal_parameters()
    parameters["trim_unit_8"] = 0.0
    bins, ideal = _model_run(tmp_path, parameters)
    # G_fs / C_I = 24 uA/V over 2 pF, so one 50 mV cosine gives about 0.117 V.
    assert bins == pytest.approx(1.2e7 * ideal, abs=2e-4)
    assert abs(bins[1]) == pytest.approx(0.117, rel=0.01)


def test_model_trim_current_integrates_to_its_offset(tmp_path):
    parameters = model.nominal_parameters()
    bins, ideal = _model_run(tmp_path, parameters)
    # Code 16 adds one unit from the end of the reset until the read, 412.5 ns later.
    expected = 6e-9 * 412.5e-9 / 2e-12
    assert bins[0].real == pytest.approx(expected, rel=0.01)
    assert bins[0].imag == pytest.approx(expected, rel=0.01)


def test_model_stops_on_a_bad_parameter_file(tmp_path):
    lines = model.parameter_lines(model.nominal_parameters())
    for text in (lines + "unknown_name 1.0\n", lines.replace("ci_8 ", "# ci_8 "),
                 lines.replace("swing_8 3.000000000e-01", "swing_8 0.3 volts"),
                 lines + "vdd 1.2\n"):
        with pytest.raises(model.ModelError):
            _model_run(tmp_path, text, symbols=2)


# PLOT

def test_model_plot_draws_from_a_run_folder(tmp_path):
    (tmp_path / "model_sndr_level.csv").write_text("level_db,sndr_db\n-45,0\n-39,3\n0,33\n6,20\n")
    (tmp_path / "model_sndr_points.csv").write_text(
        "source,symbols,level_db,sndr_db\ntransistors,4,0,35\nmodel,4,0,34\n")
    (tmp_path / "model_dynamic_range.csv").write_text("low_db,high_db,limit_db\n-39,3.4,3.4\n")
    output = tmp_path / "plot.png"
    assert model_plot.main([str(tmp_path), "test", "--out", str(output)]) == 0
    assert output.stat().st_size > 1000
    (tmp_path / "model_sndr_points.csv").unlink()
    assert model_plot.main([str(tmp_path), "test", "--out", str(output)]) == 1

import re
from pathlib import Path

import numpy as np
import pytest

from lufdex import bench, channel, frame, metrics, reference, trim
from lufdex.timing import EDGE_S, GUARD_S, Length


# REFERENCE INTEGRATION

def test_pwl_integral_exact():
    times = np.array([0.0, 1.0, 2.0])
    volts = np.array([0.0, 2.0, 0.0])
    assert reference.pwl_integral(times, volts, 0.0, 2.0) == pytest.approx(2.0)
    assert reference.pwl_integral(times, volts, 0.5, 1.0) == pytest.approx(0.75)


def _cosine_bins():
    """Bins of two symbols that each carry one 50 mV cosine at bin 1."""
    signs = np.zeros((2, 3, 2))
    signs[:, 0, 0] = 1.0
    test_frame = frame.build(8, seed=0, symbols=2, signs=signs)
    return reference.bins(test_frame.times, test_frame.volts, Length(8), 1, 2)


def test_single_carrier_bin_has_known_value():
    # One 50 mV cosine at bin 1: |bin| = A T_u/2 sinc(pi/N), independent of the guard.
    length = Length(8)
    bins = _cosine_bins()
    expected = 0.05 * length.useful_s / 2 * np.sinc(1 / 8)
    assert abs(bins[1]) == pytest.approx(expected, rel=2e-3)
    assert abs(bins[1]) != pytest.approx(2 * expected, rel=0.1)


def test_other_carriers_do_not_leak_into_bin_one():
    length = Length(8)
    signs = np.zeros((1, 3, 2))
    signs[0, 1, :] = 1.0
    signs[0, 2, 1] = -1.0
    test_frame = frame.build(8, seed=0, symbols=1, signs=signs)
    bins = reference.bins(test_frame.times, test_frame.volts, length, 1, 1)
    assert abs(bins[0]) < 1e-3 * 0.05 * length.useful_s


def test_guard_turns_into_a_phase():
    # The half-piece of the coefficient hold leads by pi/N, the 10 ns guard takes 2 pi 10 ns / T_u back.
    length = Length(8)
    value = _cosine_bins()[1]
    expected = 2 * np.pi * (length.piece_s / 2 - GUARD_S) / length.useful_s
    assert np.angle(value) == pytest.approx(expected, abs=2e-3)
    assert np.angle(value) != pytest.approx(-expected, abs=2e-3)


def test_sine_carrier_lands_on_q_with_its_sign():
    length = Length(8)
    signs = np.zeros((2, 3, 2))
    signs[:, 0, 1] = 1.0
    test_frame = frame.build(8, seed=0, symbols=2, signs=signs)
    value = reference.bins(test_frame.times, test_frame.volts, length, 1, 2)[1]
    assert value.imag < 0 < abs(value.imag) / max(abs(value.real), 1e-30)


# SNDR AND EVM

def _bins():
    rng = np.random.default_rng(3)
    return rng.choice([-1, 1], 16) + 1j * rng.choice([-1, 1], 16)


def test_sndr_of_scaled_rotated_copy_is_infinite():
    ideal = _bins()
    sndr, evm, gain = metrics.sndr_evm(ideal, 0.5j * ideal)
    assert sndr > 200 and evm < 1e-8
    assert gain == pytest.approx(0.5j)


def test_sndr_known_noise():
    ideal = _bins()
    error = 0.1 * np.exp(1j * np.arange(16))
    error -= np.vdot(ideal, error) / np.vdot(ideal, ideal) * ideal
    sndr, evm, _ = metrics.sndr_evm(ideal, 2 * ideal + error)
    expected = 10 * np.log10(np.sum(np.abs(2 * ideal) ** 2) / np.sum(np.abs(error) ** 2))
    assert sndr == pytest.approx(expected, abs=1e-9)
    assert evm == pytest.approx(100 * 10 ** (-expected / 20), rel=1e-9)


def test_offset_counts_as_error():
    ideal = _bins()
    sndr, _, _ = metrics.sndr_evm(ideal, ideal + 0.1)
    assert 20 < sndr < 30


def test_swapped_sign_on_q_is_an_error():
    ideal = _bins()
    sndr, _, _ = metrics.sndr_evm(ideal, np.conj(ideal))
    assert sndr < 5


def test_one_symbol_late_is_an_error():
    ideal = _bins()
    sndr, _, _ = metrics.sndr_evm(ideal, np.roll(ideal, 1))
    assert sndr < 5


def test_bad_bins_are_refused():
    with pytest.raises(ValueError):
        metrics.sndr_evm(_bins(), _bins()[:-1])
    with pytest.raises(ValueError):
        metrics.sndr_evm(np.zeros(4), np.ones(4))
    with pytest.raises(ValueError):
        metrics.sndr_evm(_bins(), np.full(16, np.nan))


def test_worst_magnitude_either_order():
    assert metrics.worst_magnitude([0.2, -0.7]) == 0.7
    assert metrics.worst_magnitude([-0.7, 0.2]) == 0.7
    with pytest.raises(ValueError):
        metrics.worst_magnitude([])


def test_input_offset():
    # 1 mV at g = 1.2e7 /s over 400 ns gives 4.8 mV of bin.
    assert metrics.input_offset_v(4.8e-3, 1.2e7, 400e-9) == pytest.approx(1e-3)
    assert metrics.input_offset_v(4.8e-3, 1.2e7, 400e-9) != pytest.approx(2e-3)


# TRIM

def test_trim_code_interpolates_either_order():
    assert trim.interpolate_code(8, -2.0, 24, 2.0) == 16
    assert trim.interpolate_code(24, 2.0, 8, -2.0) == 16
    assert trim.interpolate_code(8, 1.0, 24, 3.0) == 0
    assert trim.interpolate_code(8, -6.0, 24, -2.0) == 31
    with pytest.raises(ValueError):
        trim.interpolate_code(8, 1.0, 24, 1.0)


def test_mid_scale_bin():
    assert trim.mid_scale_bin({24: 3.0 + 1j, 8: -1.0 - 1j}) == pytest.approx(0.875 - 0.0625j)


# CHANNEL OUTPUT

def _waves(pulses, length, vdd=1.2):
    time = np.linspace(0, 12 * length.symbol_s, 20001)
    valid = np.zeros_like(time)
    for index in range(pulses):
        start = (index + 1) * length.symbol_s
        valid[(time >= start) & (time < start + length.piece_s)] = vdd
    ramp = time / time[-1]
    return {"time": time, "v(valid)": valid, "v(outip)": 0.5 + ramp, "v(outin)": 0.5 + 0 * ramp,
            "v(outqp)": 0.5 - ramp, "v(outqn)": 0.5 + 0 * ramp}


def test_read_bins_reads_a_quarter_into_valid():
    length = Length(8)
    values, instants = channel.read_bins(_waves(3, length), length, 3, 1.2)
    assert instants[0] == pytest.approx(length.symbol_s + 0.25 * length.piece_s, abs=length.symbol_s * 1e-3)
    assert values[0].real == pytest.approx(instants[0] / (12 * length.symbol_s), rel=1e-3)
    assert values[0].imag == pytest.approx(-values[0].real)


def test_read_bins_refuses_wrong_pulse_count():
    length = Length(8)
    with pytest.raises(channel.SimulationError):
        channel.read_bins(_waves(3, length), length, 4, 1.2)


def test_missing_output_fails(tmp_path):
    with pytest.raises(channel.SimulationError):
        channel.read_waveforms(tmp_path / "none.txt")


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("time v(valid)\n0 1\n1e-9 nonsense\n2e-9 1\n")
    with pytest.raises(channel.SimulationError):
        channel.read_waveforms(path)
    path.write_text("time v(valid)\n0 1 3\n1e-9 1 3\n2e-9 1 3\n")
    with pytest.raises(channel.SimulationError):
        channel.read_waveforms(path)


def test_header_without_supply_fails():
    with pytest.raises(channel.SimulationError):
        channel.Conditions(".temp 27\n", vdd=1.2).text()


def test_trim_conditions_replace_corner():
    header = ".lib x mos_ss\n.temp -20\n.param vdd=1.14\n"
    text = channel.Conditions(header, temp=27, vdd=1.2).text()
    assert ".temp 27" in text and ".param vdd=1.2" in text and "mos_ss" in text
    assert "-20" not in text


def test_frame_file_round_trip(tmp_path):
    built = frame.build(8, seed=5, symbols=2)
    path = tmp_path / "frame.pwl"
    frame.write(built, path, "test")
    again = frame.read(path)
    assert again.points == 8 and again.symbols == 2
    assert np.allclose(again.volts, built.volts, atol=1e-9)


def test_garbled_frame_file_fails(tmp_path):
    path = tmp_path / "frame.pwl"
    path.write_text("* points 8 symbols 1 seed 1\n0 0\n1e-9\n")
    with pytest.raises(ValueError):
        frame.read(path)


def test_scaled_frame_peaks_exactly_and_keeps_its_shape():
    case = frame.read(Path(__file__).parent / "cases" / "frame8.pwl")
    louder = frame.scaled(case, 0.3)
    assert frame.peak(louder) == 0.3
    assert np.array_equal(louder.times, case.times)
    assert (louder.points, louder.symbols, louder.seed) == (case.points, case.symbols, case.seed)
    assert np.allclose(louder.volts * frame.peak(case) / 0.3, case.volts, rtol=1e-12, atol=0)
    ideal = reference.bins(case.times, case.volts, Length(8), 1, case.symbols)
    scaled = reference.bins(louder.times, louder.volts, Length(8), 1, case.symbols)
    assert metrics.sndr_evm(ideal, scaled)[0] > 200
    with pytest.raises(ValueError):
        frame.scaled(frame.carrier_at(8, 2, 0), 0.0)


def test_scaled_frame_is_for_frame_benches_only():
    with pytest.raises(SystemExit):
        bench.main(["offset", "--peak", "0.3"])


# CHANNEL DECK

def test_sequencer_vectors_release_reset_before_p0():
    run = channel.Run(Length(8), symbols=1)
    rows = [line.split() for line in channel.sequencer_vectors(run).splitlines()[1:]]
    release = next(float(row[0]) for row in rows if row[2] == "1s")
    assert run.p0_edge_s - Length(8).piece_s / 2 < release < run.p0_edge_s
    rises = [float(row[0]) for previous, row in zip(rows, rows[1:]) if previous[1] == "0s" and row[1] == "1s"]
    first_after = min(edge for edge in rises if edge > release)
    assert first_after == pytest.approx(run.p0_edge_s - EDGE_S / 2)


def test_bin_bits_reach_the_vectors_msb_first():
    run = channel.Run(Length(16), k=6, symbols=1)
    first = channel.sequencer_vectors(run).splitlines()[1].split()
    assert first[3:] == ["1s", "0s", "1s", "1s", "0s"]


def test_trim_codes_change_in_p1(tmp_path):
    run = channel.Run(Length(8), trim_i=(8, 24), trim_q=(8, 24), symbols=2)
    text = channel.deck(run, channel.Conditions(".temp 27\n.param vdd=1.2\n"), tmp_path / "cells.spice",
                        tmp_path / "out.txt")
    line4 = next(line for line in text.splitlines() if line.startswith("vtrim_i4 "))
    line3 = next(line for line in text.splitlines() if line.startswith("vtrim_i3 "))
    change = run.code_change_s(1)
    assert f"{change:.4e} 0" in line4 and line4.rstrip(")").endswith("1.2")
    assert line3 == "vtrim_i3 trim_i3 0 pwl(0 1.2)"
    with pytest.raises(ValueError):
        channel.Run(Length(8), trim_i=(8,), symbols=2).codes("i")


def test_bin_changes_between_clock_edges_in_p1():
    length = Length(8)
    run = channel.Run(length, k=(1, 2, 2, 1), symbols=4)
    rows = [line.split() for line in channel.sequencer_vectors(run).splitlines()[1:]]
    changes = [(float(row[0]), row[4:]) for previous, row in zip(rows, rows[1:]) if previous[4:] != row[4:]]
    assert [bits for _, bits in changes] == [["0s", "0s", "1s", "0s"], ["0s", "0s", "0s", "1s"]]
    expected = [run.code_change_s(1) + length.piece_s / 4, run.code_change_s(3) + length.piece_s / 4]
    assert [time for time, _ in changes] == pytest.approx(expected)
    edges = [float(row[0]) + EDGE_S / 2 for previous, row in zip(rows, rows[1:]) if previous[1] != row[1]]
    assert min(abs(edge - time) for edge in edges for time in expected) >= length.piece_s / 4 - 1e-12
    with pytest.raises(ValueError):
        channel.Run(length, k=(1, 2), symbols=3).bins()


def test_carrier_at_fills_one_symbol_only():
    test_frame = frame.carrier_at(8, 4, 1)
    bins = reference.bins(test_frame.times, test_frame.volts, Length(8), 1, 4)
    expected = 0.05 * Length(8).useful_s / 2 * np.sinc(1 / 8)
    assert abs(bins[1]) == pytest.approx(expected, rel=2e-3)
    assert np.all(np.abs(bins[[0, 2, 3]]) < 1e-6 * expected)
    with pytest.raises(ValueError):
        frame.carrier_at(8, 4, 4)


def test_trim_codes_are_complementary():
    assert sum(trim.CODES) == trim.FULL_CODE
    bins = {trim.CODES[1]: 3.0 + 1.0j, trim.CODES[0]: -1.0 - 3.0j}
    assert trim.mid_scale_bin(bins) == pytest.approx(1.0 - 1.0j)


def test_frame_source_holds_both_ends():
    times = np.array([0.0, 5e-9, 10e-9])
    volts = np.array([0.02, -0.04, 0.01])
    positive = channel._pwl("in", "srcp", "srcn", times, volts, 1e-6).split("\nbinn ")[0]
    assert positive.startswith("binp srcp 0 v = pwl(time,")
    numbers = [float(word) for word in re.findall(r"[-+]?\d[\d.]*e[-+]\d+", positive)]
    pairs = list(zip(numbers[::2], numbers[1::2]))
    assert pairs[0] == pytest.approx((0.0, channel.INPUT_CM_V + 0.01))
    assert pairs[1] == pytest.approx((1e-6, channel.INPUT_CM_V + 0.01))
    assert pairs[-1][0] > 1e-6 + 10e-9 and pairs[-1][1] == pytest.approx(channel.INPUT_CM_V + 0.005)


# POWER DECK

def test_power_deck_takes_length_and_options(tmp_path, monkeypatch):
    from lufdex import power
    cells = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    cells.mkdir(parents=True)
    (cells / "sg13g2_stdcell.spice").write_text("* cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = power.deck(".temp 27\n", tmp_path / "netlist.spice", 1, power.SOLVER_OPTIONS[1], tmp_path / "core.spice")
    assert "set len = 1" in text and "set len = 0" not in text
    assert f".include {tmp_path / 'core.spice'}" in text and "vm_integ vdd vdd_integ 0" in text
    assert "vdd 0 vdd_bias vdd_coeff vdd_mult vdd_integ lufdex_core_split" in text
    assert f".option {power.SOLVER_OPTIONS[1]}" in text and power.OPTIONS_LINE not in text
    assert text.index(f".include {tmp_path / 'netlist.spice'}") < text.index("sg13g2_stdcell.spice")


def test_power_deck_without_kit_cells_fails(tmp_path, monkeypatch):
    from lufdex import power
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(channel.SimulationError):
        power.deck("", tmp_path / "netlist.spice", 0, power.SOLVER_OPTIONS[0], tmp_path / "core.spice")


def test_split_core_moves_every_block_to_its_supply():
    from lufdex import power
    text = power.split_core(power.CORE.read_text())
    assert ".subckt lufdex_core_split" in text and ".ends lufdex_core_split" in text
    for instance, group in power.GROUPS.items():
        line = next(line for line in text.splitlines() if line.split()[:1] == [instance])
        assert line.split()[-3:-1] == [f"vdd_{group}", "vss"]


def test_split_core_fails_on_a_missing_block():
    from lufdex import power
    text = "\n".join(line for line in power.CORE.read_text().splitlines() if not line.startswith("xbias"))
    with pytest.raises(channel.SimulationError):
        power.split_core(text)

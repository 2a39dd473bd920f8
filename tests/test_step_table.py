import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import step_table  # noqa: E402
from lufdex import channel  # noqa: E402


def _offset_figures(gain, trim_i, bin0_i, bin1_i):
    return {"gain_per_us": gain, "trim_bin8_i_mv": trim_i, "trim_bin23_i_mv": 20.0,
            "bin0_i_mv": bin0_i, "bin1_i_mv": bin1_i, "bin2_i_mv": -0.2}


def test_bin_change_is_referred_through_the_reference_gain():
    # 10 per us over 0.4 us: 1 uV at the input is 4 uV at the output.
    reference = _offset_figures(10.0, -18.0, -0.2, 100.0)
    test = _offset_figures(10.0, -18.0 + 0.004, -0.2 - 0.008, 100.0)
    change = step_table.compare(test, reference, 8)
    assert change["trim_uv"] == pytest.approx(1.0)
    assert change["corner_uv"] == pytest.approx(2.0)
    assert change["gain_pct"] == pytest.approx(0.0)
    assert change["sndr_db"] is None


def test_sixteen_points_use_the_longer_useful_time():
    reference = _offset_figures(2.5, -18.0, -0.2, 100.0)
    test = _offset_figures(2.5, -18.0, -0.2 + 0.004, 100.0)
    assert step_table.compare(test, reference, 16)["corner_uv"] == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(0.004, 0.012), (0.012, 0.004)])
def test_largest_change_is_taken_in_either_order(first, second):
    reference = {"gain_per_us": 10.0, "bin0_i_mv": 0.0, "bin2_q_mv": 0.0}
    test = {"gain_per_us": 10.0, "bin0_i_mv": first, "bin2_q_mv": -second}
    assert step_table.compare(test, reference, 8)["corner_uv"] == pytest.approx(3.0 * max(first, second) / 0.012)


def test_carrier_symbol_is_judged_by_gain_only():
    reference = _offset_figures(10.0, -18.0, -0.2, 100.0)
    test = _offset_figures(10.01, -18.0, -0.2, 101.0)
    change = step_table.compare(test, reference, 8)
    assert change["corner_uv"] == pytest.approx(0.0)
    assert change["gain_pct"] == pytest.approx(0.1)


def test_missing_bin_fails():
    reference = _offset_figures(10.0, -18.0, -0.2, 100.0)
    test = dict(reference)
    del test["bin2_i_mv"]
    with pytest.raises(SystemExit):
        step_table.compare(test, reference, 8)


def test_unfinished_run_fails(tmp_path):
    (tmp_path / "command.log").write_text("note: offset with xtrtol 2\ntrim_code_i = 15\n")
    with pytest.raises(SystemExit):
        step_table.figures(tmp_path)
    with pytest.raises(SystemExit):
        step_table.figures(tmp_path / "absent")


def test_solver_sets_xtrtol_and_tolerances_on_the_first_attempt_only():
    ladder = channel.Solver(2, "chgtol=3e-14").ladder()
    assert ladder[0] == ("reltol=1e-3 chgtol=3e-14 klu", 2)
    assert all(xtrtol == 1 and "chgtol" not in options for options, xtrtol in ladder[1:])
    assert channel.REFERENCE.ladder()[0] == (channel.SOLVER_OPTIONS[0], 1)


def test_deck_sets_xtrtol_before_the_analysis_and_buffers_the_clock(tmp_path):
    from lufdex.timing import Length

    run = channel.Run(Length(8), symbols=1)
    conditions = channel.Conditions(".temp 27\n.param vdd=1.2\n")
    lines = channel.deck(run, conditions, tmp_path / "cells.spice", tmp_path / "out.txt", xtrtol=3).splitlines()
    assert lines.index("set xtrtol=3") < next(i for i, line in enumerate(lines) if line.startswith("tran "))
    assert "xclkbuf clk clk_in clkdd 0 sg13g2_buf_4" in lines
    assert not any(line.startswith("vclk clk 0") for line in lines)
    plain = channel.deck(run, conditions, tmp_path / "cells.spice", tmp_path / "out.txt")
    assert "set xtrtol" not in plain


def _run(folder, figures, rows):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    for deck in ("trim_codes", "frame8"):
        (folder / f"{deck}.log").write_text(f"No. of Data Rows : {rows}\n")


def test_frame_without_reltol_1e3_reference_takes_the_tight_run(tmp_path):
    figures = {"gain_per_us": 10.0, "trim_bin8_i_mv": -18.0, "sndr_db": 42.0}
    _run(tmp_path / "spec" / "frame8_x1t" / "tt", figures, 200)
    _run(tmp_path / "spec" / "frame8_x2" / "tt", dict(figures, sndr_db=41.9), 100)
    output = tmp_path / "table.rst"
    step_table.main(str(output), "test", str(tmp_path))
    text = output.read_text()
    assert "xtrtol 2\n     - 100, 100\n     - xtrtol 1, reltol 1e-4\n     - 0.50" in text
    assert "-0.100" in text


def test_labels():
    assert step_table.label("x2l") == "xtrtol 2, loose"
    assert step_table.label("x1t") == "xtrtol 1, reltol 1e-4"
    assert step_table.label("x5") == "xtrtol 5"

import shutil
import subprocess
from pathlib import Path

import pytest

from lufdex import logic

ROOT = Path(__file__).resolve().parent.parent


def _patched_rtl(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(logic.RTL, copy / "rtl" / "lufdex_seq.sv")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / patch)], cwd=copy, check=True)
    return copy / "rtl" / "lufdex_seq.sv"


def test_reset_test_passes_clean_rtl(tmp_path):
    assert logic.unknown_outputs(tmp_path) == 0


def test_reset_test_catches_register_without_reset(tmp_path):
    rtl = _patched_rtl(tmp_path, "tests/logic/chop_without_reset.patch")
    assert logic.unknown_outputs(tmp_path / "run", rtl) > 0


def test_bench_passes_clean_rtl(tmp_path):
    assert logic.bench_failures(tmp_path) == 0


def test_bench_catches_quadrature_fault(tmp_path):
    rtl = _patched_rtl(tmp_path, "tests/faults/sin_quarter_turn_back.patch")
    assert logic.bench_failures(tmp_path / "run", rtl) > 0


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "lufdex_seq.sv"
    broken.write_text(logic.RTL.read_text().replace("endmodule", ""))
    with pytest.raises(logic.LogicError, match="iverilog exited"):
        logic.unknown_outputs(tmp_path, broken)
    assert logic.main([str(tmp_path / "run"), "--rtl", str(broken)]) == 1


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="no such file"):
        logic.bench_failures(tmp_path, model=tmp_path / "absent.sv")


@pytest.mark.parametrize("text", ["", "failures = 0\nfailures = 0\n", "failures = x\n", "failures = -1\n"])
def test_missing_or_unparsed_figure_fails(text):
    with pytest.raises(logic.LogicError, match="expected one line"):
        logic.figure(text, "failures")


def test_run_folder_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 2


def test_simulation_stop_fails(tmp_path):
    source = tmp_path / "stop.sv"
    source.write_text("module stop;\n  initial $fatal(1, \"stopped\");\nendmodule\n")
    with pytest.raises(logic.LogicError, match="vvp exited"):
        logic.simulate("stop", "stop", [source], tmp_path)

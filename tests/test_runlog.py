import pytest

from lufdex import runlog

CLEAN = """Circuit: * run at tt, 1.2 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 61
g8_uav = 2.3917668914e+01
"""

PROBE = """No. of Data Rows : 2
Warning from checkvalid: vector @n.x8.xcell.xm1.nsg13_lv_nmos[ids] is not available or has zero length.
Error: RHS "@n.x8.xcell.xm1.nsg13_lv_nmos[ids]" invalid
"""

MEASURE = """vmax                =  1.199967e+00 at=  3.200000e-08
Error: measure  tcross  when(WHEN) : out of interval
 meas tran tcross when v(out)=5 cross=1 failed!
vmax = 1.1999670000e+00
"""


def _log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_clean_log_passes(tmp_path):
    runlog.check(_log(tmp_path, CLEAN))
    assert runlog.main([str(tmp_path / "run.log")]) == 0


@pytest.mark.parametrize("fault", [PROBE, MEASURE, "doAnalyses: TRAN:  Timestep too small; time = 1e-07\n"])
def test_log_with_an_error_fails(tmp_path, fault):
    path = _log(tmp_path, CLEAN + fault)
    with pytest.raises(runlog.LogError):
        runlog.check(path)
    assert runlog.main([str(path)]) == 1


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(runlog.LogError, match="no such log"):
        runlog.check(tmp_path / "run.log")
    with pytest.raises(runlog.LogError, match="empty"):
        runlog.check(_log(tmp_path, "\n"))


def test_log_found_from_signoff_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert runlog.main([]) == 1
    _log(tmp_path, CLEAN)
    assert runlog.main([]) == 0

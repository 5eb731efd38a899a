import pytest

from gisanode.cli import check_run_log
from gisanode.errors import MeasureError


def test_no_sign_off_folder_is_not_checked(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    check_run_log()


def test_clean_log_passes(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    check_run_log()


def test_stepping_without_fallback_passes(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    check_run_log()


def test_finished_transient_fallback_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("Warning: gmin stepping failed\nNote: Transient op started\n"
                                      "Note: Transient op finished successfully\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        check_run_log()


def test_unfinished_transient_fallback_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n"
                                      "Note: Transient op started\nError: the operating point could not be simulated\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        check_run_log()


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        check_run_log()


SET_ASIDE_LINE = "op: set aside an op from ngspice's transient op at 0.974773 V on the array gate\n"


def test_fallback_set_aside_by_the_search_passes(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n"
                                      + SET_ASIDE_LINE + "op: the search ends at 1.00288 V on the array gate\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    check_run_log()


def test_fallback_beyond_those_set_aside_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("Note: Transient op started\n" + SET_ASIDE_LINE
                                      + "op: the search ends at 1.00288 V on the array gate\n"
                                      "Note: Transient op started\nNote: Transient op finished successfully\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="transient fallback"):
        check_run_log()


def test_set_aside_without_fallback_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(SET_ASIDE_LINE + SET_ASIDE_LINE + "Note: Transient op started\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="set aside"):
        check_run_log()

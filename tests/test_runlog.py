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

import shutil

import pytest

from measure import oplog
from measure.wrdata import MeasureError
from synth import SOLVED_LOG, case, write_log

FAILED = [
    "Warning: Dynamic gmin stepping failed",
    "Warning: True gmin stepping failed",
    "Warning: spice3 gmin stepping failed",
    "Warning: source stepping failed",
    "Note: Transient op started",
]


def test_ngspice_log_passes():
    # A real run.log of the RF shutdown bench, with the routine dynamic gmin notes.
    oplog.check(case("rf_shutdown_run.log"))


def test_solved_log_passes(tmp_path):
    oplog.check(write_log(tmp_path))


@pytest.mark.parametrize("line", FAILED)
def test_failed_rescue_fails(line, tmp_path):
    path = write_log(tmp_path, line + "\n")
    number = len(SOLVED_LOG.splitlines()) + 1
    with pytest.raises(MeasureError, match=f"run.log:{number}: {line}"):
        oplog.check(path)


def test_failure_before_the_solution_fails(tmp_path):
    path = tmp_path / "run.log"
    text = open(case("rf_shutdown_run.log")).read()
    path.write_text(text.replace("Note: Dynamic gmin stepping completed",
                                 "Warning: Dynamic gmin stepping failed\n"
                                 "Note: Starting source stepping\n"
                                 "Note: Source stepping completed"))
    with pytest.raises(MeasureError, match="gmin stepping failed"):
        oplog.check(str(path))


def test_no_solution_section_fails(tmp_path):
    path = tmp_path / "run.log"
    text = open(case("rf_shutdown_run.log")).read()
    path.write_text(text.replace("Initial Transient Solution", ""))
    with pytest.raises(MeasureError, match="no 'Initial Transient Solution' section"):
        oplog.check(str(path))


def test_empty_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    with pytest.raises(MeasureError, match="no 'Initial Transient Solution' section"):
        oplog.check(str(tmp_path / "run.log"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        oplog.check(str(tmp_path / "run.log"))


def test_log_is_read_under_signoff_dir(tmp_path, monkeypatch):
    shutil.copy(case("rf_shutdown_run.log"), tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    oplog.check()
    (tmp_path / "run.log").write_text("Note: Transient op started\n")
    with pytest.raises(MeasureError, match="Transient op started"):
        oplog.check()

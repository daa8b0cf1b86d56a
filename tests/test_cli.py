import pytest

from synth import case, run_module, write_wrdata
from test_drift import SWEEP, room, trace

BAD = [("does_not_exist.txt", "cannot read"), ("empty.txt", "empty file"),
       ("{module}_garbled.txt", "txt:3: "), ("{module}_missing_column.txt", "missing column")]


def arguments(module, path, tmp_path):
    if module == "loop":
        return ["--target", "23", "--vdd", "3.3", "--file", path]
    if module == "phase_margin":
        return [path]
    if module == "drift":
        good = write_wrdata(tmp_path / "drift_good.txt", trace(SWEEP, room))
        return ["--files", good, good, path]
    return ["--file", path]


@pytest.mark.parametrize("bad, message", BAD)
@pytest.mark.parametrize("module, prefix", [
    ("loop", "loop"), ("step", "step"), ("drift", "drift"), ("detstep", "detstep"),
    ("phase_margin", "ac"),
])
def test_bad_input_fails(module, prefix, bad, message, tmp_path):
    done = run_module(module, *arguments(module, case(bad.format(module=prefix)), tmp_path))
    assert done.returncode != 0
    assert message in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("module, args", [
    ("loop", ["--target", "23", "--vdd", "3.3"]),
    ("step", []),
    ("drift", []),
    ("detstep", []),
    ("phase_margin", ["adder_ac.txt"]),
])
def test_default_file_needs_signoff_dir(module, args):
    done = run_module(module, *args)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert done.stdout == ""


def test_empty_signoff_dir(tmp_path):
    done = run_module("step", env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "step.txt" in done.stderr

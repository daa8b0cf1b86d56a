import numpy as np
import pytest

from measure.wrdata import MeasureError, read, run, signoff_environment
from synth import case, write_wrdata

LOOP_COLUMNS = ["env", "vapc", "txen", "gate"]


# FILES WRITTEN BY NGSPICE

def test_transient_file():
    table = read(case("loop_rc.txt"), "time", LOOP_COLUMNS)
    assert len(table["time"]) == 339
    assert table["time"][-1] == pytest.approx(8e-6)
    assert table["txen"][-1] == pytest.approx(3.3)


@pytest.mark.parametrize("name", ["ac_two_pole_scale.txt", "ac_two_pole_noss.txt"])
def test_ac_scale_layouts_agree(name):
    # The scale listed explicitly comes out as a complex pair, and without
    # wr_singlescale every vector gets its own copy of the scale.
    plain = read(case("ac_two_pole.txt"), "frequency", ["tre", "tim"])
    other = read(case(name), "frequency", ["tre", "tim"])
    for key in ("frequency", "tre", "tim"):
        np.testing.assert_array_equal(plain[key], other[key])


def test_complex_vector_is_refused():
    with pytest.raises(MeasureError, match="complex"):
        read(case("ac_two_pole_complex.txt"), "frequency", ["t"])


def test_complex_pair_keeps_columns_aligned():
    table = read(case("ac_two_pole_complex.txt"), "frequency", [])
    assert len(table["frequency"]) == 141


# MALFORMED INPUT

@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("blank.txt", "empty"),
    ("header_only.txt", "0 data rows"),
    ("one_row.txt", "1 data rows"),
    ("no_header.txt", "header"),
    ("short_row.txt", "fields"),
    ("nan_row.txt", "not a finite number"),
    ("inf_row.txt", "not a finite number"),
    ("overflow_row.txt", "range"),
    ("odd_number.txt", "not a finite number"),
    ("blank_inside.txt", "blank line"),
    ("time_backwards.txt", "backwards"),
    ("repeated_column.txt", "twice"),
    ("scale_copy_differs.txt", "differs"),
    ("wrong_scale.txt", "expected time"),
    ("loop_missing_column.txt", "missing column gate"),
    ("loop_garbled.txt", "not a finite number"),
    ("does_not_exist.txt", "cannot read"),
])
def test_malformed(name, message):
    with pytest.raises(MeasureError, match=message):
        read(case(name), "time", LOOP_COLUMNS)


def test_frequency_must_increase(tmp_path):
    path = write_wrdata(tmp_path / "ac.txt", {"frequency": [10.0, 10.0, 100.0],
                                               "tre": [10.0, 5.0, 0.5], "tim": [0.0, 0.0, 0.0]})
    with pytest.raises(MeasureError, match="strictly increasing"):
        read(path, "frequency", ["tre", "tim"])


def test_three_equal_names_in_a_row(tmp_path):
    path = tmp_path / "three.txt"
    path.write_text(" time va va va\n 0 1 2 3\n 1 1 2 3\n")
    with pytest.raises(MeasureError, match="3 times"):
        read(str(path), "time", ["va"])


# PATHS

def test_relative_path_needs_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        read("loop_rc.txt", "time", LOOP_COLUMNS)


def test_relative_path_under_signoff_dir(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", case(""))
    assert len(read("loop_rc.txt", "time", LOOP_COLUMNS)["env"]) == 339


# PRINTING

def test_figures_print_with_fixed_decimals(capsys):
    run("measure.test", lambda: [("pout_err_db", -3e-9), ("settle_us", 2.890371)])
    assert capsys.readouterr().out == "pout_err_db = 0.00000\nsettle_us = 2.89037\n"


def test_non_finite_figure_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        run("measure.test", lambda: [("settle_us", 1.0), ("pm_deg", float("nan"))])
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "pm_deg is not finite" in captured.err


# SIGNOFF ENVIRONMENT

def test_environment_gives_each_variable(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    values = signoff_environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    assert values == {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                      "SIGNOFF_NETLIST": str(netlist)}


def test_environment_without_a_variable_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER is not set"):
        signoff_environment(("SIGNOFF_DIR", "SIGNOFF_HEADER"), files=())


def test_environment_with_a_missing_file_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST names a missing file"):
        signoff_environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))

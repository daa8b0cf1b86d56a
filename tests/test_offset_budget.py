import math

import pytest

from measure import offset_budget as budget
from measure.wrdata import MeasureError
from synth import run_module

SCHEMATIC = """\
.subckt detector_core rfin vb er ef inp inn va vss
XQ_rect1 vb vb er vss npn13G2 Nx=1
XQ_ref1 vb vb ef vss npn13G2 Nx=1 ; reference unit
XR_fd1 er vdet vss rhigh w=2u l=28.6u b=0
XR_id vdet inp vss rppd w=2u l=309.1u b=0
XC_hd vdet vss cap_cmim w=58u l=58u
.ends detector_core
.subckt integrator_opamp inp inn out vbp vdd vss
* INPUT PAIR
XM1 mirror inn tail vdd sg13_hv_pmos w=40u l=1u ng=4 ; wide for gm
XM3 mirror mirror vss vss sg13_hv_nmos w=10u l=4u ng=2 mm_ok=1
.ends integrator_opamp
.subckt bias ibias vbn vbp vb er ef vdd vss
XMN_r er vbs vss vss sg13_hv_nmos w=40u l=8u ng=5
.ends bias
"""

EXTRACTED = """\
.subckt detector_core rfin vb er ef inp inn va vss
X51 vb vb er vss npn13g2 nx=1
X63 vb vb ef vss npn13g2 nx=1
X27 vss vss vss vss npn13g2 nx=1
X10 er vdet vss rhigh l=28.6u w=2u b=0
X11 vdet inp vss rppd l=0.3091m w=2u b=0
.ends detector_core
"""

TOP = """\
.subckt sispac vdd vss ibias txen rfin vset vapc
xbias ibias vbn vbp vb er ef vdd vss bias
xcore rfin vb er ef ap an va vss detector_core
xint ip in io vbp vdd vss integrator_opamp
cw_va va vss 50f
.ends sispac
"""


def test_devices_with_a_dc_draw():
    found = budget.devices(SCHEMATIC)
    assert [device.name for device in found] == ["XQ_rect1", "XQ_ref1", "XR_fd1", "XR_id",
                                                 "XM1", "XM3", "XMN_r"]
    pair = found[4]
    assert (pair.cell, pair.kind) == ("integrator_opamp", "sg13_hv_pmos")
    assert (pair.width, pair.length) == pytest.approx((40e-6, 1e-6))
    assert found[3].length == pytest.approx(309.1e-6)


def test_rectifier_is_the_array_on_er():
    assert [device.name for device in budget.devices(SCHEMATIC) if device.rectifier] == \
        ["XQ_rect1"]
    assert [device.name for device in budget.devices(EXTRACTED) if device.rectifier] == ["X51"]


def test_extracted_core_falls_into_the_same_groups():
    groups = [budget.group_of(device) for device in budget.devices(EXTRACTED)]
    assert groups == ["arrays", "arrays", "arrays", "r_f", "adder_resistors"]
    assert budget.devices(EXTRACTED)[4].length == pytest.approx(309.1e-6)


def test_named_groups():
    found = {device.name: budget.group_of(device) for device in budget.devices(SCHEMATIC)}
    assert found["XM1"] == "integrator_opamp"
    assert found["XMN_r"] == "sinks"
    assert found["XR_fd1"] == "r_f"


def test_device_outside_every_group_fails():
    text = SCHEMATIC.replace("XMN_r er", "XMN_extra er")
    device = budget.devices(text)[-1]
    with pytest.raises(MeasureError, match="bias.XMN_extra belongs to no group"):
        budget.group_of(device)


def test_sigmas_of_the_pdk():
    found = {device.name: device for device in budget.devices(SCHEMATIC)}
    assert budget.sigma(found["XM1"], "delvto") == pytest.approx(4.5e-3 / math.sqrt(40))
    assert budget.sigma(found["XM3"], "delvto") == pytest.approx(7e-3 / math.sqrt(40))
    assert budget.sigma(found["XM3"], "factuo") == pytest.approx(5e-3 / math.sqrt(40))
    assert budget.sigma(found["XM1"], "l") == 3e-9
    assert budget.sigma(found["XQ_ref1"], "area") == 0.1
    assert budget.sigma(found["XR_fd1"], "nsmm_rsh") == 1.0


def test_combine_adds_in_quadrature_by_group():
    found = [device for device in budget.devices(SCHEMATIC) if device.kind == "npn13g2"
             or device.cell == "integrator_opamp"]
    slopes = {(index, parameter): 0.0 for index, device in enumerate(found)
              for parameter in budget.KINDS[device.kind][2]}
    slopes[0, "area"] = 30.0            # 3 mV at 0.1 sigma
    slopes[1, "area"] = -40.0           # 4 mV
    slopes[2, "delvto"] = 1.0e3 * math.sqrt(40) / 4.5e-3 * 1e-3  # 1 mV per sigma
    slopes[3, "l"] = -2.0 / 3e-9        # 2 mV per 3 nm
    groups, by_device = budget.combine(slopes, found)
    assert groups["arrays"] == pytest.approx(5.0)
    assert groups["integrator_opamp"] == pytest.approx(math.sqrt(5.0))
    assert groups["sinks"] == 0.0
    assert by_device["detector_core", "XQ_ref1"] == pytest.approx(4.0)
    assert by_device["integrator_opamp", "XM3"] == pytest.approx(2.0)


def test_nominal_netlist_turns_every_draw_off_once():
    text = budget.nominal_netlist(SCHEMATIC)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert all(line.endswith(" mm_ok=0") and line.count("mm_ok") == 1 for line in lines)
    assert "reference unit" not in text
    assert "* INPUT PAIR" in text


def test_mismatch_header():
    header = (".lib /pdk/cornerMOShv.lib mos_ss\n.lib /pdk/cornerHBT.lib hbt_wcs\n"
              ".lib /pdk/cornerRES.lib res_wcs_mismatch\n.lib /pdk/cornerDIO.lib dio_ss\n"
              ".option seed=1\n")
    text = budget.mismatch_header(header)
    assert "cornerMOShv.lib mos_ss_mismatch\n" in text
    assert "cornerHBT.lib hbt_wcs_mismatch\n" in text
    assert "res_wcs_mismatch\n" in text and "mismatch_mismatch" not in text
    assert "cornerDIO.lib dio_ss\n" in text


def test_header_without_corner_libraries_fails():
    with pytest.raises(MeasureError, match="corner libraries"):
        budget.mismatch_header(".include models.lib\n.option seed=1\n")


def test_cell_instances():
    assert budget.cell_instances(TOP) == {"bias": "xbias", "detector_core": "xcore",
                                          "integrator_opamp": "xint"}


def test_vector_names():
    found = budget.devices(SCHEMATIC)
    assert found[4].vector("xint", "delvto") == "@n.xdut.xint.xm1.nsg13_hv_pmos[delvto]"
    assert found[0].vector("xcore", "area") == "@q.xdut.xcore.xq_rect1.qnpn13g2[area]"
    assert found[2].vector("xcore", "nsmm_rsh") == "@n.xdut.xcore.xr_fd1.nr1[nsmm_rsh]"


def test_unreadable_size_fails():
    with pytest.raises(MeasureError, match="unreadable size"):
        budget.devices(SCHEMATIC.replace("w=40u l=1u", "w=40x l=1u"))


def test_outside_signoff_fails():
    done = run_module("offset_budget")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "run this through signoff" in done.stderr


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /pdk/cornerMOShv.lib mos_tt\n")
    done = run_module("offset_budget", env={"SIGNOFF_DIR": str(tmp_path),
                                            "SIGNOFF_HEADER": str(header),
                                            "SIGNOFF_NETLIST": str(tmp_path / "absent.spice")})
    assert done.returncode != 0
    assert done.stdout == ""
    assert "missing file" in done.stderr

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import envfit
from synth import ROOT as ROOT_TEXT

ROOT = Path(ROOT_TEXT)
GAIN, RATIO, COUPLING = 4.4, 1.49, 0.84
LEVELS = (-40, -26, -15, -7, -1, 0)


def compile_model(tmp_path):
    osdi = tmp_path / "sispac_env.osdi"
    if not osdi.exists():
        compiled = subprocess.run(["openvaf", str(ROOT / "model" / "sispac_env.va"), "-o",
                                   str(osdi)], capture_output=True, text=True, timeout=120)
        assert compiled.returncode == 0, compiled.stderr + compiled.stdout
    return osdi


def operating_point(tmp_path, temp, txen, en=3.3):
    osdi = compile_model(tmp_path)
    sources = "".join(f"vlvl{index} lvl{index} 0 {level}\n"
                      f"nenv{index} en txen vset lvl{index} vapc{index} va{index} vg{index} fit\n"
                      for index, level in enumerate(LEVELS))
    prints = " ".join(f"v(va{index}) v(vapc{index}) v(vg{index})" for index in range(len(LEVELS)))
    deck = tmp_path / "op.sp"
    deck.write_text(
        "Envelope model operating point\n"
        f".temp {temp}\n"
        f".model fit sispac_env gain={GAIN} ratio={RATIO} coupling={COUPLING} "
        "vg_pedestal=1.6 apc_0=0.8 vdd=3.3\n"
        f"ven en 0 {en}\nvtxen txen 0 {txen}\nvvset vset 0 0.3\n{sources}"
        f".control\npre_osdi {osdi}\nop\nprint {prints}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for name, value in re.findall(r"^v\((\w+)\)\s*=\s*(\S+)", result.stdout, re.M):
        values[name] = float(value)
    assert len(values) == 3 * len(LEVELS), result.stdout
    return values


@pytest.mark.parametrize("temp", [-40, 27, 85])
def test_model_detector_matches_the_fitted_equation(tmp_path, temp):
    values = operating_point(tmp_path, temp, 0.0)
    for index, level in enumerate(LEVELS):
        expected = float(envfit.detector(level, GAIN, RATIO, COUPLING, temp))
        assert values[f"va{index}"] == pytest.approx(expected, abs=5e-5), level


def test_model_holds_the_pedestal_with_txen_low(tmp_path):
    values = operating_point(tmp_path, 27, 0.0)
    for index in range(len(LEVELS)):
        assert values[f"vg{index}"] == pytest.approx(1.6, abs=1e-6)
        assert abs(values[f"vapc{index}"]) < 1e-6


def closed_loop_va(tmp_path, offset):
    """V_A of the model closed through the bench PA at its DC operating point."""
    osdi = compile_model(tmp_path)
    deck = tmp_path / "loop.sp"
    deck.write_text(
        "Envelope model closed loop\n"
        f".include {ROOT / 'benches' / 'lib' / 'pa.sp'}\n"
        f".model fit sispac_env gain={GAIN} ratio={RATIO} coupling={COUPLING} "
        f"vg_pedestal=1.6 apc_0=0.8 apc_1=0.82 offset={offset} vdd=3.3\n"
        "ven en 0 3.3\nvtxen txen 0 3.3\nvvset vset 0 0.3\n"
        "nenv en txen vset lvl vapc va vg fit\nxpa vapc lvl env pa_envelope\n"
        f".control\npre_osdi {osdi}\nop\nprint v(va)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^v\(va\)\s*=\s*(\S+)", result.stdout, re.M)
    assert len(found) == 1, result.stdout
    return float(found[0])


def test_model_loop_settles_at_the_set_point_plus_the_offset(tmp_path):
    assert closed_loop_va(tmp_path, 0.0) == pytest.approx(0.300, abs=1e-4)
    assert closed_loop_va(tmp_path, 0.02) == pytest.approx(0.320, abs=1e-4)
    assert closed_loop_va(tmp_path, -0.01) == pytest.approx(0.290, abs=1e-4)


def test_model_holds_vapc_and_gate_at_zero_with_en_low(tmp_path):
    values = operating_point(tmp_path, 27, 3.3, en=0.0)
    for index in range(len(LEVELS)):
        assert abs(values[f"vg{index}"]) < 1e-6
        assert abs(values[f"vapc{index}"]) < 1e-6


# WAKE, RETURN AND SHUTDOWN
# EN rises at 0.5 us with TXEN already high, so V_APC waits for ready. TXEN falls at
# 3 us and EN at 4 us. Each rate differs from the others, so a swapped one shows.

T_READY, TAU_WAKE, TAU_RETURN, TAU_OFF = 1.2e-6, 100e-9, 40e-9, 20e-9
PEDESTAL = 1.6
EN_EDGE, TXEN_FALL, EN_FALL = 0.5e-6, 3e-6, 4e-6


def wake_run(tmp_path):
    osdi = compile_model(tmp_path)
    deck = tmp_path / "wake.sp"
    deck.write_text(
        "Envelope model wake\n"
        f".model fit sispac_env gain={GAIN} ratio={RATIO} coupling={COUPLING} "
        f"vg_pedestal={PEDESTAL} apc_0=0.8 apc_1=0.82 rc_int=0.7u vdd=3.3 t_ready={T_READY} "
        f"tau_wake={TAU_WAKE} tau_return={TAU_RETURN} tau_off={TAU_OFF}\n"
        f"ven en 0 pwl(0 0 {EN_EDGE} 0 {EN_EDGE + 1e-9} 3.3 {EN_FALL} 3.3 {EN_FALL + 1e-9} 0)\n"
        f"vtxen txen 0 pwl(0 3.3 {TXEN_FALL} 3.3 {TXEN_FALL + 1e-9} 0)\n"
        "vvset vset 0 0.4\nvlvl lvl 0 -60\n"
        "nenv en txen vset lvl vapc va vg fit\n"
        f".control\npre_osdi {osdi}\ntran 1n 4.5u 0 1n\nset wr_singlescale\n"
        "wrdata wake.txt v(vg) v(vapc)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "wake.txt")
    return data[:, 0], data[:, 1], data[:, 2]


def test_model_wakes_qualifies_returns_and_shuts_down(tmp_path):
    t, gate, vapc = wake_run(tmp_path)
    start = EN_EDGE + 0.5e-9

    # V_APC waits for ready, while TXEN is high all along
    rise = t[np.nonzero(vapc > 0.4)[0][0]]
    assert rise - start == pytest.approx(T_READY, abs=0.02e-6)

    # gate up from VSS at the wake rate
    assert np.interp(start, t, gate) == pytest.approx(0.0, abs=1e-3)
    assert np.interp(start + TAU_WAKE, t, gate) == pytest.approx(
        PEDESTAL * (1 - np.exp(-1)), abs=0.03)
    assert np.interp(start + T_READY - 0.05e-6, t, gate) == pytest.approx(PEDESTAL, abs=1e-3)

    # back down from the ramp at the return rate
    fall = TXEN_FALL + 0.5e-9
    top = np.interp(fall, t, gate)
    assert top > PEDESTAL + 0.3
    assert np.interp(fall + TAU_RETURN, t, gate) - PEDESTAL == pytest.approx(
        (top - PEDESTAL) * np.exp(-1), rel=0.1)
    assert np.max(vapc[t > fall + 5e-9]) < 1e-3

    # down to VSS at the shutdown rate
    off = EN_FALL + 0.5e-9
    assert np.interp(EN_FALL, t, gate) == pytest.approx(PEDESTAL, abs=1e-3)
    assert np.interp(off + TAU_OFF, t, gate) == pytest.approx(
        np.interp(off, t, gate) * np.exp(-1), rel=0.1)
    assert abs(gate[-1]) < 1e-3

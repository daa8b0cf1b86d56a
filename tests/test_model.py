import re
import subprocess
from pathlib import Path

import pytest

from measure import envfit
from synth import ROOT as ROOT_TEXT

ROOT = Path(ROOT_TEXT)
GAIN, RATIO, COUPLING = 4.4, 1.49, 0.84
LEVELS = (-40, -26, -15, -7, -1, 0)


def operating_point(tmp_path, temp, txen):
    osdi = tmp_path / "sispac_env.osdi"
    compiled = subprocess.run(["openvaf", str(ROOT / "model" / "sispac_env.va"), "-o", str(osdi)],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr + compiled.stdout

    sources = "".join(f"vlvl{index} lvl{index} 0 {level}\n"
                      f"nenv{index} txen vset lvl{index} vapc{index} va{index} vg{index} fit\n"
                      for index, level in enumerate(LEVELS))
    prints = " ".join(f"v(va{index}) v(vapc{index}) v(vg{index})" for index in range(len(LEVELS)))
    deck = tmp_path / "op.sp"
    deck.write_text(
        "Envelope model operating point\n"
        f".temp {temp}\n"
        f".model fit sispac_env gain={GAIN} ratio={RATIO} coupling={COUPLING} "
        "vg_pedestal=1.6 apc_0=0.8 vdd=3.3\n"
        f"vtxen txen 0 {txen}\nvvset vset 0 0.3\n{sources}"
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
    osdi = tmp_path / "sispac_env.osdi"
    if not osdi.exists():
        compiled = subprocess.run(["openvaf", str(ROOT / "model" / "sispac_env.va"), "-o",
                                   str(osdi)], capture_output=True, text=True, timeout=120)
        assert compiled.returncode == 0, compiled.stderr + compiled.stdout
    deck = tmp_path / "loop.sp"
    deck.write_text(
        "Envelope model closed loop\n"
        f".include {ROOT / 'benches' / 'lib' / 'pa.sp'}\n"
        f".model fit sispac_env gain={GAIN} ratio={RATIO} coupling={COUPLING} "
        f"vg_pedestal=1.6 apc_0=0.8 apc_1=0.82 offset={offset} vdd=3.3\n"
        "vtxen txen 0 3.3\nvvset vset 0 0.3\n"
        "nenv txen vset lvl vapc va vg fit\nxpa vapc lvl env pa_envelope\n"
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

import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.parameters import check_parameters, load
from model.spur import spectrum
from model.step import step_response

ROOT = Path(__file__).resolve().parent.parent
TT = ROOT / "model/corner_tt.json"


@pytest.fixture(scope="module")
def parameters():
    return load(TT)


class FlatLoop:
    f_vco = 4.0532e9

    def closed_loop(self, frequency):
        return np.ones_like(frequency)


class TonePath:
    """A timing error that is one tone of 1 ps at 150 f_ref / 2^15."""

    def __init__(self):
        self.error = np.arange(8 * 2**15)

    def __call__(self, index):
        return 1e-12 * np.cos(2 * np.pi * 150 * index / 2**15)


def test_spur_level_of_a_known_tone():
    frequency, phase = spectrum(FlatLoop(), TonePath(), 150e6)
    peak = np.argmax(phase)
    assert frequency[peak] == pytest.approx(150 * 150e6 / 2**15)
    # 1 ps at 4.0532 GHz is 25.47 mrad peak, -37.9 dBc in each sideband
    level = 20 * np.log10(phase[peak] / 2)
    assert level == pytest.approx(20 * np.log10(math.pi * 4.0532e9 * 1e-12), abs=0.05)


def test_step_settles_towards_zero(parameters):
    times = 1e-9 + np.arange(300) / 150e6
    error = step_response(parameters, 0.5e-9, times)
    assert error[0] == pytest.approx(0.5e-9)
    # a loop of the wrong sign runs away from the step
    assert abs(error[5]) < abs(error[0])
    assert np.max(np.abs(error[-30:])) < 0.01 * 0.5e-9


def test_committed_tt_file_is_whole(parameters):
    assert parameters["corner"] == "tt"
    assert "generated" in parameters


def test_missing_entry_fails(parameters):
    broken = copy.deepcopy(parameters)
    del broken["divider"]["delay_s"]
    with pytest.raises(ValueError, match="delay_s"):
        check_parameters(broken)


def test_garbled_value_fails(parameters):
    broken = copy.deepcopy(parameters)
    broken["charge_bleed"]["charge_c"][3] = float("nan")
    with pytest.raises(ValueError, match="charge_c"):
        check_parameters(broken)
    broken = copy.deepcopy(parameters)
    broken["kvco_hz_v"] = "fast"
    with pytest.raises(ValueError, match="kvco_hz_v"):
        check_parameters(broken)


def test_negative_gain_fails(parameters):
    broken = copy.deepcopy(parameters)
    broken["kvco_hz_v"] = -1.2e8
    with pytest.raises(ValueError):
        check_parameters(broken)


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "model", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_command_prints_the_figures():
    result = command("--fref", "150e6", "--integer", "27", "--fraction", "700", "--modulus", "32768",
                     "--parameters", str(TT))
    assert result.returncode == 0, result.stderr
    for name in ("bandwidth_mhz", "phase_margin_deg", "jitter_ps", "spur "):
        assert name in result.stdout


def test_command_fails_on_a_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.json"
    text = json.loads(TT.read_text())
    text["filter"]["z_real"] = "none"
    garbled.write_text(json.dumps(text))
    result = command("--integer", "27", "--fraction", "700", "--parameters", str(garbled))
    assert result.returncode != 0
    assert "z_real" in result.stderr


def test_command_fails_on_a_missing_file(tmp_path):
    result = command("--integer", "27", "--fraction", "700", "--parameters", str(tmp_path / "none.json"))
    assert result.returncode != 0


def test_command_refuses_another_modulus():
    result = command("--integer", "27", "--fraction", "700", "--modulus", "65536", "--parameters", str(TT))
    assert result.returncode != 0

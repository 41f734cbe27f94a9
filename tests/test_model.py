"""The real-number model against the loop fit, on the ideal loop of the architecture's table."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import sndr_db
from model import loopfit

ROOT = Path(__file__).resolve().parent.parent
IDEAL = ROOT / "tests" / "cases" / "model_ideal_params.txt"
CLOCK = 64e6
PERIODS = 32768
AMPLITUDE = 0.501187 * 50e-6


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["verilator", "--binary", "-O3", "-j", "1", "-Wno-fatal", "--output-split", "0", "--top-module", "model_tb",
                    "-o", "model_tb", str(ROOT / "model/pawdsm_model.sv"), str(ROOT / "model/model_tb.sv")],
                   cwd=folder, check=True, capture_output=True)
    # straight transfer curves with a gain of 1e4, far from any swing
    drive = np.linspace(-0.01, 0.01, 64)
    for name in ("ota1_curve.txt", "ota2_curve.txt"):
        np.savetxt(folder / name, np.c_[drive, 1e4 * drive, 1e4 * drive])
    return folder


def run(folder, parameters, name, tone=500e3, periods=PERIODS):
    (folder / f"{name}.txt").write_text(parameters)
    result = subprocess.run([str(folder / "obj_dir" / "model_tb"), f"+params={name}.txt", f"+periods={periods}",
                             f"+bits=bits_{name}.txt", f"+f0={tone}", f"+a0={AMPLITUDE}", "+quiet"],
                            cwd=folder, capture_output=True, text=True)
    return result, folder / f"bits_{name}.txt"


def sndr(path, tone=500e3):
    table = np.loadtxt(path)
    return sndr_db((2 * table[:, 0] - 1) + 1j * (2 * table[:, 1] - 1), CLOCK, tone, (0, 1e6))


def test_ideal_loop_matches_loop_fit(model):
    result, bits = run(model, IDEAL.read_text(), "ideal")
    assert result.returncode == 0, result.stdout
    scale, tau1, tau2 = loopfit.CORNERS["tt"]
    case = (scale, tau1 * 1e-9 * CLOCK, tau2 * 1e-9 * CLOCK, 1 / 0.6, 0.557, *loopfit.ZEROS, 1.0)
    reference = sndr_db(loopfit.simulate([case], np.array([10 ** (-6 / 20)]), PERIODS)[0][0], CLOCK, 500e3, (0, 1e6))
    assert abs(sndr(bits) - reference) < 1.5


def test_tone_at_the_image_is_not_shaped(model):
    # a tone at -500 kHz sees no noise-transfer zero; the model's bitstream must say so
    result, bits = run(model, IDEAL.read_text(), "image", tone=-500e3)
    assert result.returncode == 0
    table = np.loadtxt(bits)
    record = (2 * table[:, 0] - 1) + 1j * (2 * table[:, 1] - 1)
    assert sndr_db(record, CLOCK, -500e3, (-1e6, 0)) < sndr(run(model, IDEAL.read_text(), "again")[1]) - 15


def test_swapped_int2_polarity_is_seen(model):
    swapped = IDEAL.read_text().replace("int2_i_w = 4.9637e6", "int2_i_w = -4.9637e6")
    swapped = swapped.replace("int2_q_w = 4.9637e6", "int2_q_w = -4.9637e6")
    result, bits = run(model, swapped, "swapped")
    assert result.returncode == 0
    assert sndr(bits) < 65


@pytest.mark.parametrize("damage", ["drop", "garble", "levels"])
def test_broken_parameters_fail(model, damage):
    lines = IDEAL.read_text().splitlines()
    if damage == "drop":
        lines = [line for line in lines if not line.startswith("dac_q_charge0")]
    elif damage == "garble":
        lines[3] = "int1_q_w = = fast"
    else:
        # v2 levels that do not rise leave the comparator's threshold curve undefined
        lines = [line.replace("cmp_level_step = 0.2", "cmp_level_step = 0") for line in lines]
    result, _ = run(model, "\n".join(lines) + "\n", damage, periods=16)
    assert result.returncode != 0 or "%Fatal" in result.stdout + result.stderr


def test_straight_threshold_line_keeps_the_fitted_weight(capsys):
    from model.run import CMP_LEVELS, straighten_thresholds

    levels = -0.4 + 0.2 * np.arange(CMP_LEVELS)
    values = {"cmp_level_low": -0.4, "cmp_level_step": 0.2}
    for channel, weight, offset in (("i", 0.58, 0.002), ("q", 0.52, -0.001)):
        bent = offset - weight * levels + 0.1 * levels**2
        for index, threshold in enumerate(bent):
            values[f"cmp_{channel}_threshold{index}"] = threshold
    straighten_thresholds(values)
    for channel, weight in (("i", 0.58), ("q", 0.52)):
        line = np.array([values[f"cmp_{channel}_threshold{index}"] for index in range(CMP_LEVELS)])
        assert np.allclose(np.diff(line, 2), 0, atol=1e-12)
        assert np.polyfit(levels, line, 1)[0] == pytest.approx(-weight, abs=1e-9)
    printed = capsys.readouterr().out
    assert "cmp_i_line_weight = 0.5800" in printed and "cmp_q_line_weight = 0.5200" in printed


def test_a_row_at_another_temperature_keeps_its_own_sweep_file():
    from model.run import sweep_variant
    assert sweep_variant("/r/ss_cold_fs_ua_12.5_study_sndr", "ss_cold") == ""
    assert sweep_variant("/r/ss_cold_fs_ua_12.5_study_sndr_temp_85", "ss_cold") == "_temp_85"
    assert sweep_variant("/r/tt_fs_ua_50.0_study_sndr", "tt") == ""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402

TONES = (0.0, 250e3, 500e3, 750e3, 1e6)


def post(script, folder, cwd, **settings):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)} | {f"SIGNOFF_{k.upper()}": v for k, v in settings.items()}
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=cwd, env=environment,
                          capture_output=True, text=True)


def write_pins(path, impedances):
    """Pin record of the zin bench whose impedance at each of TONES is the given complex value."""
    time = np.arange(0, 5.2e-6, 0.5e-9)
    current = np.zeros(time.size, complex)
    voltage = np.zeros(time.size, complex)
    for tone, impedance, size in zip(TONES, impedances, (3e-6, 1e-6, 2e-6, 1e-6, 1.5e-6)):
        wave = size * np.exp(2j * np.pi * tone * time)
        current += wave
        voltage += impedance * wave
    columns = [voltage.real / 2, -voltage.real / 2, voltage.imag / 2, -voltage.imag / 2,
               current.real, -current.real, current.imag, -current.imag]
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]))


def test_zin_keeps_each_tone(tmp_path):
    run = tmp_path / "build/signoff/x/spec/zin/ss_cold_fs_ua_12.5"
    run.mkdir(parents=True)
    magnitudes = [12.0, 30.0, 5.0, 18.0, 9.0]
    write_pins(run / "pins.txt", [m * np.exp(1j * k) for k, m in enumerate(magnitudes)])
    result = post("zin_post.py", run, tmp_path, corner="ss_cold", fs_ua="12.5")
    assert result.returncode == 0, result.stderr
    assert "zin_ohm = 30.00" in result.stdout
    header, table = plots.header_and_rows(tmp_path / "build/zin/zin_ss_cold_12p5ua.txt", 2)
    assert plots.output_folder(plots.run_folder(header, "zin")) == "build/signoff/x"
    assert table[:, 0] == pytest.approx(TONES)
    assert table[:, 1] == pytest.approx(magnitudes, rel=1e-3)


def test_zin_without_range_fails(tmp_path):
    write_pins(tmp_path / "pins.txt", [10.0] * 5)
    assert post("zin_post.py", tmp_path, tmp_path, corner="tt").returncode != 0


def loop_files(folder, margins, code=6):
    """Two-pole loop gains crossing 50 MHz, one a channel and range, with the given margins, at the
    searched code."""
    (folder / "searched_code.txt").write_text(f"{code}\n")
    frequency = 1e4 * 10 ** (np.arange(0, 217) / 40)
    for (channel, level), margin in zip([(c, v) for v in (0, 1) for c in ("i", "q")], margins):
        wc = 2 * np.pi * 50e6
        pole = wc / np.tan(np.radians(90 - margin))
        s = 2j * np.pi * frequency
        gain = wc * np.sqrt(1 + (wc / pole) ** 2) / s / (1 + s / pole)
        rows = [f"{f:.8e} {g.real:.8e} {g.imag:.8e}" for f, g in zip(frequency, gain)]
        (folder / f"loop_{channel}_range{level}_code{code}.txt").write_text("\n".join(rows) + "\n")


def test_loop_keeps_each_curve_and_plots_the_worst(tmp_path, monkeypatch):
    for corner, margins in (("tt", (70, 65, 75, 80)), ("ss_cold", (80, 75, 70, 62)), ("ff_hot", (61, 70, 70, 70))):
        run = tmp_path / f"build/signoff/x/spec/int1_loop/{corner}"
        run.mkdir(parents=True)
        loop_files(run, margins)
        result = post("loop_post.py", run, tmp_path, corner=corner)
        assert result.returncode == 0, result.stderr
        assert f"pm_deg = {min(margins):.2f}" in result.stdout
        (run / "post.log").write_text(result.stdout)
    frequency, magnitude, phase, margin, crossover, header = plots.read_loop(
        tmp_path / "build/loop/int1_loop_ss_cold_q_range1.txt")
    assert margin == pytest.approx(62, abs=0.1)
    assert crossover == pytest.approx(50e6, rel=0.005)
    assert np.interp(np.log(1e4), np.log(frequency), magnitude) == pytest.approx(
        20 * np.log10(5000 * np.hypot(1, np.tan(np.radians(28)))), abs=0.05)
    monkeypatch.chdir(tmp_path)
    plots.plot_loop(Path("build"), Path("doc"))
    assert 0 < (tmp_path / "doc/int1_loop_gain.png").stat().st_size < 60e3

    # a later run into the same folder printed another margin
    log = tmp_path / "build/signoff/x/spec/int1_loop/ff_hot/post.log"
    log.write_text(log.read_text().replace("pm_i_range0_deg = 61.00", "pm_i_range0_deg = 64.00"))
    with pytest.raises(plots.PlotError, match="pm_i_range0_deg"):
        plots.plot_loop(Path("build"), Path("doc"))


def test_loop_header_must_match_its_curve(tmp_path):
    path = tmp_path / "loop.txt"
    rows = "\n".join(f"{f:.6e} {-20 * np.log10(f / 50e6):.4f} -110.000" for f in (1e6, 1e7, 1e8, 1e9))
    path.write_text("# pm_deg = 70.00, crossover_hz = 5e+07\n" + rows + "\n")
    assert plots.read_loop(path)[3] == 70.0
    path.write_text("# pm_deg = 60.00, crossover_hz = 5e+07\n" + rows + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_loop(path)
    path.write_text(rows + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_loop(path)


def test_missing_ensemble_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="make spectrum"):
        plots.check_ensembles(tmp_path)


def test_sweep_must_be_that_of_the_run(tmp_path):
    table = np.array([[-12, 59.408], [-3, 68.984], [0, 51.094]])
    for name, figures in (("ss_cold_fs_ua_12.5_study_sndr", (59.41, 68.98, 51.09)),
                          ("ss_cold_fs_ua_50.0_study_sndr", (57.24, 68.29, 53.38)),
                          ("ss_cold_fs_ua_12.5_study_sndr_sample_1", (61.0, 70.0, 52.0))):
        folder = tmp_path / "spec/model" / name
        folder.mkdir(parents=True)
        lines = [f"sndr_{level}dbfs_db = {figure:.2f}" for level, figure in zip((12, 3, 0), figures)]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    plots.check_sweep(Path("sweep.txt"), table, tmp_path, "ss_cold", 12.5)
    with pytest.raises(plots.PlotError, match="sndr_12dbfs_db"):
        plots.check_sweep(Path("sweep.txt"), table, tmp_path, "ss_cold", 50.0)
    with pytest.raises(plots.PlotError, match="0 sndr runs"):
        plots.check_sweep(Path("sweep.txt"), table, tmp_path, "tt", 12.5)


def test_loop_takes_the_worst_code_and_needs_the_searched_one(tmp_path):
    run = tmp_path / "build/signoff/x/spec/int1_loop/tt"
    run.mkdir(parents=True)
    loop_files(run, (70, 66, 72, 71), code=7)
    loop_files(run, (64, 69, 71, 70), code=5)
    loop_files(run, (68, 67, 69, 75), code=6)
    result = post("loop_post.py", run, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "pm_code5_deg = 64.00" in result.stdout
    assert "pm_code7_deg = 66.00" in result.stdout
    assert "pm_deg = 64.00" in result.stdout
    # the margins of each channel and range are those of the searched code
    assert "pm_i_range0_deg = 68.00" in result.stdout

    (run / "searched_code.txt").write_text("9\n")
    assert post("loop_post.py", run, tmp_path).returncode != 0

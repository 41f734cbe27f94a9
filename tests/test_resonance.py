import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import resonance_peak


def sweep(points_per_decade=400):
    return 10 ** np.arange(5, 6.5 + 1e-9, 1 / points_per_decade)


def leaky_complex_integrator(frequency, centre, q):
    """1 / (j 2 pi (f - f0) + a): its magnitude peaks at f0 exactly, for any loss a."""
    loss = 2 * np.pi * centre / (2 * q)
    return np.abs(1 / (2j * np.pi * (frequency - centre) + loss))


@pytest.mark.parametrize("centre", [638.3e3, 785.2e3, 1013.0e3])
@pytest.mark.parametrize("q", [1.0, 3.5, 50.0])
def test_peak_of_a_leaky_complex_integrator(centre, q):
    frequency = sweep()
    peak = resonance_peak(frequency, leaky_complex_integrator(frequency, centre, q))
    assert peak == pytest.approx(centre, rel=2e-4)


def test_peak_between_points_beats_the_grid():
    frequency = sweep(40)
    centre = 700e3
    peak = resonance_peak(frequency, leaky_complex_integrator(frequency, centre, 3.5))
    nearest = frequency[np.argmin(np.abs(frequency - centre))]
    assert abs(peak - centre) < abs(nearest - centre)


def test_peak_at_the_end_of_the_sweep_fails():
    frequency = sweep()
    with pytest.raises(ValueError):
        resonance_peak(frequency, leaky_complex_integrator(frequency, 5e6, 3.5))
    with pytest.raises(ValueError):
        resonance_peak(frequency, leaky_complex_integrator(frequency, 50e3, 3.5))


@pytest.mark.parametrize("spoil", ["nan", "zero", "order", "short"])
def test_garbled_input_fails(spoil):
    frequency = sweep()
    magnitude = leaky_complex_integrator(frequency, 785e3, 3.5)
    if spoil == "nan":
        magnitude[10] = np.nan
    elif spoil == "zero":
        magnitude[10] = 0
    elif spoil == "order":
        frequency = frequency[::-1]
    else:
        frequency, magnitude = frequency[:2], magnitude[:2]
    with pytest.raises(ValueError):
        resonance_peak(frequency, magnitude)


def run_post(tmp_path, corner, *arguments):
    root = Path(__file__).resolve().parent.parent
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": corner}
    return subprocess.run([sys.executable, str(root / "benches" / "res_post.py"), *arguments], cwd=root,
                          env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("integrator, zero, peak", [("2", 790.0, 782e3), ("1", 211.0, 216e3)])
def test_post_holds_every_corner_to_the_design_zero(tmp_path, corner, integrator, zero, peak):
    frequency = sweep() if integrator == "2" else sweep() / 4
    magnitude = leaky_complex_integrator(frequency, peak, 3.5)
    rows = [f"{f:.9e} {m:.9e}" for f, m in zip(frequency, magnitude)]
    (tmp_path / "response.txt").write_text("\n".join(rows) + "\n")
    result = run_post(tmp_path, corner, integrator)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["target_khz"]) == zero
    assert float(figures["resonance_ratio"]) == pytest.approx(peak / 1e3 / zero, abs=3e-4)


def test_post_needs_the_integrator(tmp_path):
    (tmp_path / "response.txt").write_text("1e5 1\n2e5 2\n")
    assert run_post(tmp_path, "tt").returncode != 0
    assert run_post(tmp_path, "tt", "3").returncode != 0

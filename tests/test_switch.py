import numpy as np
import pytest

from tests import posts



def write_loop(path, crossover):
    """A one-pole loop gain, crossover / (j f), as ngspice's wrdata writes it."""
    frequency = 10 ** np.arange(np.log10(5e6), np.log10(1e9) + 1e-9, 1 / 20)
    gain = crossover / (1j * frequency)
    rows = [f"{f:.9e} {g.real:.9e} {g.imag:.9e}" for f, g in zip(frequency, gain)]
    path.write_text("\n".join(rows) + "\n")


def run_post(folder):
    result = posts.run_post("switch_post.py", folder)
    return result.returncode, posts.figures(result.stdout)


def test_ratio_is_the_switch_over_the_loop_time_constant(tmp_path):
    write_loop(tmp_path / "loop_int1.txt", 50e6)
    write_loop(tmp_path / "loop_int2.txt", 40e6)
    (tmp_path / "switch.txt").write_text("150 80\n")
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["int1_crossover_mhz"] == pytest.approx(50, rel=2e-3)
    assert figures["int1_switch_ratio"] == pytest.approx(150e-12 * 2 * np.pi * 50e6, rel=2e-3)
    assert figures["int2_switch_ratio"] == pytest.approx(80e-12 * 2 * np.pi * 40e6, rel=2e-3)
    assert figures["switch_ratio"] == max(figures["int1_switch_ratio"], figures["int2_switch_ratio"])


@pytest.mark.parametrize("content", ["", "150\n", "150 -3\n", "150 nan\n"])
def test_a_missing_or_unphysical_switch_fails(tmp_path, content):
    write_loop(tmp_path / "loop_int1.txt", 50e6)
    write_loop(tmp_path / "loop_int2.txt", 40e6)
    (tmp_path / "switch.txt").write_text(content)
    code, figures = run_post(tmp_path)
    assert code != 0
    assert "switch_ratio" not in figures

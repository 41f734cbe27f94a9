"""layout/merge_fingers.py on a small extraction (tests/cases/fingers.spice)."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def merged():
    return merge_fingers.merge(CASE.read_text().splitlines(True))


def devices(lines, model):
    return [l.split() for l in lines if model in l]


def attrs(tokens):
    return dict(t.split("=") for t in tokens if "=" in t)


def test_fingers_with_the_same_nets_become_one_device():
    fets = devices(merged(), "nfet")
    # X0/X1 (the diode, drawn either way round), X2/X3 (the output) and X4 (narrower) stay apart
    assert len(fets) == 3
    counts = sorted(float(attrs(t)["m"]) for t in fets)
    assert counts == [1, 2, 2]
    for t in fets:
        a = attrs(t)
        assert a["m"] == a["mult"]


def test_diffusion_sums_are_kept_on_each_net():
    fets = {tuple(t[1:4]) + (attrs(t)["w"],): attrs(t) for t in devices(merged(), "nfet")}
    out = fets[("out", "ib", "vss", "4")]
    assert float(out["m"]) == 2
    # out side: 0.58 + 0.58; vss side: 1.16 + 1.16, per finger after dividing by m
    assert float(out["ad"]) * 2 == pytest.approx(1.16)
    assert float(out["as"]) * 2 == pytest.approx(2.32)
    assert float(out["pd"]) * 2 == pytest.approx(8.58)
    assert float(out["ps"]) * 2 == pytest.approx(17.16)


def test_capacitor_units_keep_their_plate_order():
    caps = devices(merged(), "cap_mim")
    plates = sorted((t[1], t[2], attrs(t)["m"]) for t in caps)
    assert plates == [("out", "vss", "2"), ("vss", "out", "1")]


def test_wiring_between_the_same_nets_is_summed_and_resistors_kept():
    lines = merged()
    wires = {tuple(l.split()[1:3]): float(l.split()[3]) for l in lines if l.startswith("Cw")}
    assert wires[("ib", "out")] == pytest.approx(3e-15)
    assert wires[("out", "vdd")] == pytest.approx(3e-16)
    assert len(devices(lines, "res_high_po")) == 1
    assert lines[0].startswith("* a small extraction") and lines[-1] == ".ends mirror"


DECK = """fingers {which}
.lib {lib} tt
.include {netlist}
vdd vdd 0 1.8
iref vdd ib 20u
vout out 0 0.9
xdut vdd 0 ib out mirror
.control
op
print i(vout) v(ib)
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_merged_netlist_draws_the_same_current(tmp_path):
    lib = Path(__import__("os").environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/sky130.lib.spice"
    out = tmp_path / "merged.spice"
    subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(CASE), str(out)],
                   check=True)
    figures = {}
    for which, netlist in (("extracted", CASE), ("merged", out)):
        deck = tmp_path / f"{which}.sp"
        deck.write_text(DECK.format(which=which, lib=lib, netlist=netlist))
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                             cwd=tmp_path)
        assert run.returncode == 0, run.stdout + run.stderr
        values = {}
        for line in run.stdout.splitlines():
            if "=" in line and line.strip().startswith(("i(vout)", "v(ib)")):
                name, value = line.split("=")
                values[name.strip()] = float(value)
        assert set(values) == {"i(vout)", "v(ib)"}, run.stdout
        figures[which] = values
    for name in ("i(vout)", "v(ib)"):
        assert figures["merged"][name] == pytest.approx(figures["extracted"][name], rel=1e-9)


def test_numbers_keep_their_scale_suffix():
    assert merge_fingers.number("1.18544k") == pytest.approx(1185.44)
    assert merge_fingers.number("2.5") == 2.5
    assert merge_fingers.number("3meg") == pytest.approx(3e6)

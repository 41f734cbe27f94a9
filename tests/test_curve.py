import numpy as np
import pytest

from measure import read_columns, smaller_range, transfer_gain_range

# local slope of a tanh is 1 dB down where tanh^2 = 1 - 10^(-1/20)
KNEE = np.sqrt(1 - 10 ** (-1 / 20))


def tanh_curve(gain, negative_top, positive_top, offset=0.0, span=3e-3, points=2001):
    drive = np.linspace(-span, span, points) + offset
    shifted = drive - offset
    top = np.where(shifted >= 0, positive_top, negative_top)
    return drive, top * np.tanh(gain * shifted / top)


def test_tanh_gain_and_range():
    drive, output = tanh_curve(1400.0, 0.86, 0.86)
    gain_db, negative, positive = transfer_gain_range(drive, output)
    assert gain_db == pytest.approx(20 * np.log10(1400.0), abs=0.02)
    assert positive == pytest.approx(KNEE * 0.86, rel=0.01)
    assert negative == pytest.approx(-KNEE * 0.86, rel=0.01)


def test_balance_point_away_from_zero_drive():
    drive, output = tanh_curve(800.0, 0.6, 0.6, offset=0.7e-3)
    gain_db, negative, positive = transfer_gain_range(drive, output)
    assert gain_db == pytest.approx(20 * np.log10(800.0), abs=0.02)
    assert positive == pytest.approx(KNEE * 0.6, rel=0.01)


def test_inverting_curve():
    drive, output = tanh_curve(1400.0, 0.5, 0.9)
    gain_db, negative, positive = transfer_gain_range(drive[::-1] * -1, output[::-1])
    assert gain_db == pytest.approx(20 * np.log10(1400.0), abs=0.02)
    assert positive == pytest.approx(KNEE * 0.9, rel=0.01)
    assert negative == pytest.approx(-KNEE * 0.5, rel=0.01)


def test_smaller_side_in_both_orders():
    drive, output = tanh_curve(1400.0, 0.5, 0.9)
    negative, positive = transfer_gain_range(drive, output)[1:]
    assert smaller_range(negative, positive) == pytest.approx(KNEE * 0.5, rel=0.01)
    drive, output = tanh_curve(1400.0, 0.9, 0.5)
    negative, positive = transfer_gain_range(drive, output)[1:]
    assert smaller_range(negative, positive) == pytest.approx(KNEE * 0.5, rel=0.01)


def test_sweep_that_stops_short_is_refused():
    drive, output = tanh_curve(1400.0, 0.86, 0.86, span=0.1e-3)
    with pytest.raises(ValueError, match="sweep ends"):
        transfer_gain_range(drive, output)


def test_curve_without_balance_is_refused():
    drive, output = tanh_curve(1400.0, 0.86, 0.86)
    with pytest.raises(ValueError, match="crosses zero 0 times"):
        transfer_gain_range(drive, output + 2.0)


def test_garbled_curve_is_refused():
    drive, output = tanh_curve(1400.0, 0.86, 0.86)
    garbled = output.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        transfer_gain_range(drive, garbled)
    with pytest.raises(ValueError, match="same length"):
        transfer_gain_range(drive[:-1], output)
    with pytest.raises(ValueError, match="increase"):
        transfer_gain_range(drive[::-1], output)
    with pytest.raises(ValueError, match="either side"):
        smaller_range(0.2, 0.3)


def test_curve_file(tmp_path):
    drive, output = tanh_curve(1400.0, 0.86, 0.86)
    path = tmp_path / "curve.txt"
    path.write_text("".join(f" {x:.10e} {y:.10e}\n" for x, y in zip(drive, output)))
    read_drive, (read_output,) = read_columns(path, 1)
    assert transfer_gain_range(read_drive, read_output)[0] == pytest.approx(20 * np.log10(1400.0), abs=0.02)
    with pytest.raises(FileNotFoundError):
        read_columns(tmp_path / "absent.txt", 1)
    path.write_text(" 0.0 1.0\n 1e-6 garbled\n")
    with pytest.raises(ValueError, match="not a row of numbers"):
        read_columns(path, 1)


def _devices(path, prefix):
    """{name: (model, parameters)} of the instances of a netlist whose names start with prefix."""
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith(prefix):
            model = next(field for field in fields[1:] if field.startswith("sky130_"))
            found[fields[0].lower()] = (model, tuple(sorted(field for field in fields if "=" in field)))
    return found


def test_ota1_curve_holds_the_r2_and_bias_diode_of_the_design():
    """benches/ota1_curve.sp stands int2's r2 and ota2's bias diode in for int2; they must stay
    the design's devices."""
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    bench = root / "benches/ota1_curve.sp"
    r2 = _devices(root / "design/int2.sp", "xr2")
    assert len(r2) == 4
    assert _devices(bench, "xr2") == r2
    diode = _devices(root / "design/ota2.sp", "xbias")["xbias"]
    assert set(_devices(bench, "xd2").values()) == {diode}

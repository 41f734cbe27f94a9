import numpy as np
import pytest

from measure import resonance_peak
from measure.fit import (
    band_power,
    complex_gains,
    device_noise,
    fit_integrator,
    flicker_fit,
    integrator_transfer,
    read_raw,
    referred_noise,
)
from model.integrators import deck_text, narrow, noise_groups

# int1-like channels that differ a little, so that a swap of I and Q shows
INT1 = {
    "i": {"k": 1.84e11, "w": 2 * np.pi * 193e3, "loss": 1.4e4, "tau": 2.7e-9},
    "q": {"k": 1.90e11, "w": 2 * np.pi * 205e3, "loss": 0.9e4, "tau": 3.1e-9},
}
INT2 = {
    "i": {"k": 3.87e7, "w": 2 * np.pi * 784e3, "loss": 7.8e5, "tau": 4.25e-9},
    "q": {"k": 3.87e7, "w": 2 * np.pi * 784e3, "loss": 7.8e5, "tau": 4.25e-9},
}


def sweep(low=10e3, high=20e6, per_decade=20):
    return 10 ** np.arange(np.log10(low), np.log10(high) + 1e-9, 1 / per_decade)


def scaled(parameters, name, factor):
    return {channel: dict(values, **{name: values[name] * factor}) for channel, values in parameters.items()}


@pytest.mark.parametrize("parameters", [INT1, INT2])
def test_fit_returns_the_parameters(parameters):
    frequency = sweep()
    fitted, rms, worst = fit_integrator(frequency, integrator_transfer(frequency, parameters))
    for channel in ("i", "q"):
        for name, value in parameters[channel].items():
            assert fitted[channel][name] == pytest.approx(value, rel=1e-4), (channel, name)
    assert rms < 1e-6 and worst < 1e-6


# int1 at ss, 85 C: a second-order closed loop with a zero in the right half-plane
INT1_ZERO = {
    channel: dict(values, tau=1.6e-9, tau2=1.8e-9, zero=sign * 1.6e-9)
    for (channel, values), sign in zip(INT1.items(), (-1, -1.1))
}


def test_fit_finds_the_zero_on_either_side():
    frequency = sweep(high=70e6)
    for factor in (1, -1):
        parameters = scaled(INT1_ZERO, "zero", factor)
        fitted, rms, worst = fit_integrator(frequency, integrator_transfer(frequency, parameters), zero=True)
        for channel in ("i", "q"):
            for name, value in parameters[channel].items():
                assert fitted[channel][name] == pytest.approx(value, rel=1e-3), (channel, name)
        assert worst < 1e-5


# int1 with its cross-coupling delayed, as the extracted int1 fits at every corner (6 to 8 ns)
INT1_CROSS = {
    channel: dict(values, cross=delay) for (channel, values), delay in zip(INT1_ZERO.items(), (7e-9, 6.5e-9))
}


def test_fit_finds_the_delay_of_the_cross_coupling():
    frequency = sweep(high=70e6)
    fitted, rms, worst = fit_integrator(frequency, integrator_transfer(frequency, INT1_CROSS), zero=True, cross=True)
    for channel in ("i", "q"):
        for name, value in INT1_CROSS[channel].items():
            assert fitted[channel][name] == pytest.approx(value, rel=1e-3), (channel, name)
    assert worst < 1e-5


def test_fit_without_the_delay_lands_on_zero_leak():
    # the delay damps the pair by about -w^2 cross, more than the 1e4 per second of leak, so the
    # fit without it goes to its bound of zero leak, and misses where the sweep holds a point
    # near the resonance (50 % on the extracted int1, 1.3 % on this sweep)
    frequency = sweep(high=70e6)
    fitted, _, worst = fit_integrator(frequency, integrator_transfer(frequency, INT1_CROSS), zero=True)
    assert min(fitted[channel]["loss"] for channel in ("i", "q")) < 1e-6
    assert worst > 1e-3


def test_fit_without_the_zero_misses_it():
    frequency = sweep(high=70e6)
    _, _, worst = fit_integrator(frequency, integrator_transfer(frequency, INT1_ZERO))
    assert worst > 0.1


def test_fit_keeps_the_sign_of_w_and_the_scale_of_k():
    frequency = sweep()
    for name, factor in (("w", -1), ("k", 2), ("tau", 2)):
        changed = scaled(INT1, name, factor)
        fitted, _, _ = fit_integrator(frequency, integrator_transfer(frequency, changed))
        for channel in ("i", "q"):
            assert fitted[channel][name] == pytest.approx(changed[channel][name], rel=1e-4)


def test_fit_tells_the_channels_apart():
    frequency = sweep()
    transfer = integrator_transfer(frequency, INT1)
    swapped = transfer[:, ::-1, ::-1]
    fitted, _, _ = fit_integrator(frequency, swapped)
    # with the channels exchanged the pair turns at the image frequency
    assert fitted["i"]["k"] == pytest.approx(INT1["q"]["k"], rel=1e-4)
    assert fitted["i"]["w"] == pytest.approx(-INT1["q"]["w"], rel=1e-4)


def test_fit_residual_shows_a_fault_at_either_end():
    frequency = sweep()
    for index in (0, -1):
        transfer = integrator_transfer(frequency, INT1)
        transfer[index] *= 1.3
        _, rms, worst = fit_integrator(frequency, transfer)
        assert 0.1 < worst < 0.35
        assert rms < worst


def test_positive_w_resonates_at_positive_frequency():
    frequency = sweep(50e3, 5e6, 400)
    plus, minus = complex_gains(integrator_transfer(frequency, INT2))
    assert resonance_peak(frequency, np.abs(plus)) == pytest.approx(784e3, rel=0.01)
    assert np.max(np.abs(plus)) > 5 * np.max(np.abs(minus))
    plus, minus = complex_gains(integrator_transfer(frequency, scaled(INT2, "w", -1)))
    assert resonance_peak(frequency, np.abs(minus)) == pytest.approx(784e3, rel=0.01)
    assert np.max(np.abs(minus)) > 5 * np.max(np.abs(plus))


def test_complex_gain_of_a_plain_pair():
    # T = [[a, b], [-b, a]] turns a tone at +f by a - j b and one at -f by conj(a) - j conj(b)
    a, b = 2 - 1j, 0.5 + 3j
    transfer = np.array([[[a, b], [-b, a]]])
    plus, minus = complex_gains(transfer)
    assert plus[0] == pytest.approx(a - 1j * b)
    assert minus[0] == pytest.approx(np.conj(a) - 1j * np.conj(b))


def test_fit_refuses_a_garbled_transfer():
    frequency = sweep()
    transfer = integrator_transfer(frequency, INT1)
    garbled = transfer.copy()
    garbled[5, 0, 1] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        fit_integrator(frequency, garbled)
    with pytest.raises(ValueError, match="does not match"):
        fit_integrator(frequency[:-1], transfer)
    with pytest.raises(ValueError, match="increase"):
        fit_integrator(frequency[::-1], transfer)
    with pytest.raises(ValueError, match="fewer than"):
        fit_integrator(frequency[:3], transfer[:3])
    with pytest.raises(ValueError, match="singular"):
        fit_integrator(frequency, np.ones_like(transfer))


def test_noise_is_referred_through_both_gains():
    frequency = sweep(1e3, 1e6, 10)
    transfer = integrator_transfer(frequency, INT1)
    density = 4e-24
    for row, channel in enumerate(("i", "q")):
        output = density * np.sum(np.abs(transfer[:, row, :]) ** 2, axis=1)
        referred = referred_noise(frequency, output, frequency, transfer, channel)
        assert referred == pytest.approx(np.full(frequency.size, density), rel=1e-9)
    with pytest.raises(ValueError, match="no point"):
        referred_noise(frequency * 1.01, output, frequency, transfer, "q")


def test_flicker_fit():
    frequency = sweep(1e3, 1e6, 10)
    white, corner, worst = flicker_fit(frequency, 3e-24 * (1 + 40e3 / frequency))
    assert white == pytest.approx(3e-24, rel=1e-6)
    assert corner == pytest.approx(40e3, rel=1e-6)
    assert worst < 1e-6
    white, corner, _ = flicker_fit(frequency, 6e-24 * (1 + 20e3 / frequency))
    assert white == pytest.approx(6e-24, rel=1e-6)
    assert corner == pytest.approx(20e3, rel=1e-6)


def test_flicker_fit_deviation_at_either_end():
    frequency = sweep(1e3, 1e6, 10)
    for index in (0, -1):
        density = 3e-24 * (1 + 40e3 / frequency)
        density[index] *= 1.5
        assert flicker_fit(frequency, density)[2] > 0.2


def test_flicker_fit_refuses_garbled_input():
    frequency = sweep(1e3, 1e6, 10)
    density = 3e-24 * (1 + 40e3 / frequency)
    with pytest.raises(ValueError, match="not positive"):
        flicker_fit(frequency, -density)
    with pytest.raises(ValueError, match="same length"):
        flicker_fit(frequency[:-1], density)
    bad = density.copy()
    bad[3] = np.inf
    with pytest.raises(ValueError, match="not finite"):
        flicker_fit(frequency, bad)


def test_band_power():
    frequency = np.linspace(0, 2e6, 2001)
    assert band_power(frequency, np.full(frequency.size, 2e-24), 1e3, 1e6) == pytest.approx(2e-24 * 999e3)
    with pytest.raises(ValueError, match="fewer than two"):
        band_power(frequency, np.ones(frequency.size), 3e6, 4e6)


def raw_text(names, rows, flags="real"):
    lines = [
        "Title: test",
        "Plotname: Noise Spectral Density Curves",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


NAMES = [
    "frequency",
    "inoise_spectrum",
    "onoise.m.xdut.xotai.x1.msky130_fd_pr__nfet_01v8",
    "onoise.m.xdut.xotai.x1.msky130_fd_pr__nfet_01v8.id",
    "onoise.m.xdut.xotai.x1.msky130_fd_pr__nfet_01v8.1overf",
    "onoise_r.xdut.xr2ip.rbody",
    "onoise_r.xdut.xr2ip.rbody_thermal",
    "onoise_r.xdut.xr2ip.rbody_1overf",
    "onoise_spectrum",
]


def noise_rows(first=3e-9, second=4e-9):
    rows = []
    for frequency in (1e3, 1e4, 1e5):
        flicker = first * 0.6
        thermal = np.sqrt(first**2 - flicker**2)
        total = np.hypot(first, second)
        rows.append([frequency, 1e-12, first, thermal, flicker, second, second, 0.0, total])
    return rows


def test_raw_file_and_device_totals(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NAMES, noise_rows()))
    vectors = read_raw(path)
    frequency, total, devices = device_noise(vectors)
    assert list(frequency) == [1e3, 1e4, 1e5]
    assert total == pytest.approx(np.full(3, 25e-18))
    assert sorted(devices) == ["m.xdut.xotai.x1.msky130_fd_pr__nfet_01v8", "r.xdut.xr2ip.rbody"]
    assert devices["m.xdut.xotai.x1.msky130_fd_pr__nfet_01v8"] == pytest.approx(np.full(3, 9e-18))
    assert devices["r.xdut.xr2ip.rbody"] == pytest.approx(np.full(3, 16e-18))


def test_device_totals_must_add_up(tmp_path):
    rows = noise_rows()
    for row in rows:
        row[-1] *= 1.1
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NAMES, rows))
    with pytest.raises(ValueError, match="add up"):
        device_noise(read_raw(path))


def test_device_without_a_noise_value_is_left_out(tmp_path):
    names = NAMES[:-1] + ["onoise.m.xdut.xsip0.msky130_fd_pr__nfet_03v3_nvt", "onoise_spectrum"]
    rows = [row[:-1] + [np.nan, row[-1]] for row in noise_rows()]
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(names, rows).replace("nan", "NaN"))
    dropped = []
    _, total, devices = device_noise(read_raw(path), dropped=dropped)
    assert dropped == ["m.xdut.xsip0.msky130_fd_pr__nfet_03v3_nvt"]
    assert sorted(devices) == ["m.xdut.xotai.x1.msky130_fd_pr__nfet_01v8", "r.xdut.xr2ip.rbody"]
    assert total == pytest.approx(np.full(3, 25e-18))
    rows = [row[:-1] + [np.nan] for row in noise_rows()]
    path.write_text(raw_text(NAMES, rows).replace("nan", "NaN"))
    with pytest.raises(ValueError, match="not finite"):
        read_raw(path)


def test_raw_file_refused_when_garbled(tmp_path):
    path = tmp_path / "noise.raw"
    with pytest.raises(FileNotFoundError):
        read_raw(path)
    text = raw_text(NAMES, noise_rows())
    path.write_text(text.replace("Flags: real", "Flags: complex"))
    with pytest.raises(ValueError, match="real vectors"):
        read_raw(path)
    path.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError, match="expected|cut short"):
        read_raw(path)
    path.write_text(text.replace("\t0.000000000000000e+00", "\tgarbled", 1))
    with pytest.raises(ValueError, match="not a number"):
        read_raw(path)
    path.write_text(text.replace("No. Points: 3", "No. Points: x"))
    with pytest.raises(ValueError, match="counts"):
        read_raw(path)


def test_noise_groups():
    assert noise_groups("int1", "r.xdut.xloop.xdaci.xrp1.rbody") == "DAC legs"
    assert noise_groups("int1", "m.xdut.xloop.xdacq.xz1p.msky130_fd_pr__pfet_01v8_lvt") == "DAC legs"
    assert noise_groups("int1", "r.xdut.xloop.xint1.x40.x0.rbody") == "Rc1"
    assert noise_groups("int1", "m.xdut.xloop.xint1.x3.msky130_fd_pr__nfet_01v8") == "ota1"
    assert noise_groups("int1", "m.xdut.xloop.xint2.xotai.x1.msky130_fd_pr__nfet_01v8") == "int2"
    assert noise_groups("int1", "m.xdut.xloop.xbias.xn1.msky130_fd_pr__nfet_01v8_lvt") == "other"
    assert noise_groups("int2", "r.xdut.xr2qn.rbody") == "R2"
    assert noise_groups("int2", "r.xdut.xrc2qn.rbody") == "Rc2"
    assert noise_groups("int2", "m.xdut.xotaq.x1.msky130_fd_pr__pfet_01v8") == "ota2"
    assert noise_groups("int2", "r.xbias.xrs.rbody") == "other"


def test_range_level():
    assert narrow(50) == 0
    assert narrow(12.5) == 1
    with pytest.raises(ValueError, match="ranges"):
        narrow(25)


def test_includes_made_absolute(tmp_path):
    folder = tmp_path / "decks"
    folder.mkdir()
    deck = folder / "a.sp"
    deck.write_text("title\n.include ../design/x.sp\n.include /abs/y.sp\nr1 a b 1k\n")
    text = deck_text(deck)
    assert f".include {tmp_path / 'design' / 'x.sp'}\n" in text
    assert ".include /abs/y.sp\n" in text
    assert text.startswith("title\n")

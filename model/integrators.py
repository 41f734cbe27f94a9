"""Block runs for the real-number model: int1 and int2 fits, OTA transfer curves and noise."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import read_columns  # noqa: E402
from measure.fit import (  # noqa: E402
    CHANNELS,
    band_power,
    complex_gains,
    device_noise,
    fit_integrator,
    flicker_fit,
    read_raw,
    referred_noise,
)
from measure.waves import read_table  # noqa: E402
from model.spice import SimulationError, run_deck  # noqa: E402

DECKS = ROOT / "model" / "decks"
BENCHES = ROOT / "benches"
BOLTZMANN = 1.380649e-23

# Fit bands of the integrators and noise band. int1 takes each DAC pulse straight into its
# summing nodes, and the peaking of ota1's further poles near 70 MHz sets how far it has settled
# at the next decision, so its fit reaches 70 MHz; int2 sees v1 and is fitted to 20 MHz, where
# its second-order closed loop holds within a few per cent.
FIT_BANDS = {"int1": (10e3, 70e6), "int2": (10e3, 20e6)}

# int1's closed loop gets a zero as well: the pulse current that flows through C1 straight into
# ota1's output puts one in the right half-plane, and without it the fit missed the transfer by
# 19 % at 63 MHz at tt and by 32 % at ss, 1.62 V, 85 C with res and cap high
FIT_ZERO = {"int1": True, "int2": False}

# int1's cross-coupling lags by about 10 ns: without that delay its fit wanted a negative leak in
# the 12.5 uA range at every corner, and at ss_cold with the code found at 85 C it missed int1's
# resonance by 50 % (design notes, "The crossings and the temperature drift of the code")
FIT_CROSS = {"int1": True, "int2": False}
BAND_LOW, BAND_HIGH = 1e3, 1e6

# largest residual of a fit that the model may use
FIT_LIMIT = 0.3

# nominal resistors for the noise check: DAC legs across the summing nodes in the
# return-to-zero state, Rc1, R2 and Rc2
DAC_LEGS = {50: 10e3, 12.5: 40e3}
RC1, R2, RC2 = 75.4e3, 13e3, 101e3


def deck_text(path):
    """A deck with its relative includes made absolute, since it runs in the run folder."""
    path = Path(path)

    def absolute(match):
        return f"{match.group(1)}{(path.parent / match.group(2)).resolve()}"

    return re.sub(r"(?im)^(\.include\s+)(?!/)(\S+)", absolute, path.read_text())


def narrow(full_scale_ua):
    if full_scale_ua not in DAC_LEGS:
        raise ValueError(f"no range of {full_scale_ua} uA: the ranges are 50 and 12.5 uA")
    return 1 if full_scale_ua == 12.5 else 0


def small_signal(folder, block, full_scale_ua, runs=None, tune=""):
    """Run BLOCK_small_signal.sp: frequency, its 2x2 AC transfer and the noise runs of both channels.

    runs, where given, is a dict that keeps the results, so that one command runs each deck once;
    tune is the .param line of model.tuning that sets the capacitor code.
    """
    if runs is not None and (block, full_scale_ua) in runs:
        return runs[(block, full_scale_ua)]
    folder = Path(folder)
    outputs = [f"{block}_drive_{channel}.txt" for channel in CHANNELS] + [
        f"{block}_noise_{channel}.raw" for channel in CHANNELS
    ]
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = run_deck(
        folder,
        f"{block}_small_signal",
        deck_text(DECKS / f"{block}_small_signal.sp"),
        f".param narrow={narrow(full_scale_ua)}\n{tune}",
        shared=True,
    )
    # KLU gives wrong .noise results, so the run must have used Sparse
    text = log.read_text()
    if "Using SPARSE" not in text or "Using KLU" in text:
        raise ValueError(f"{block}: the run did not use the Sparse solver throughout; see {log}")

    # columns: frequency, re, im of the i output, then the same of the q output
    drives = [read_table(folder / f"{block}_drive_{channel}.txt", 6) for channel in CHANNELS]
    frequency = drives[0][:, 0]
    for table in drives:
        if table.shape != drives[0].shape or np.any(table[:, 0] != frequency) or np.any(table[:, 3] != frequency):
            raise ValueError(f"{block}: the AC runs do not share one sweep")
    transfer = np.empty((frequency.size, 2, 2), complex)
    for drive, table in enumerate(drives):
        transfer[:, 0, drive] = table[:, 1] + 1j * table[:, 2]
        transfer[:, 1, drive] = table[:, 4] + 1j * table[:, 5]
    noise = {channel: read_raw(folder / f"{block}_noise_{channel}.raw") for channel in CHANNELS}
    if runs is not None:
        runs[(block, full_scale_ua)] = frequency, transfer, noise
    return frequency, transfer, noise


def fit_block(block, frequency, transfer):
    low, high = FIT_BANDS[block]
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    parameters, rms, worst = fit_integrator(frequency[inside], transfer[inside], zero=FIT_ZERO[block],
                                              cross=FIT_CROSS[block])
    if worst > FIT_LIMIT:
        raise ValueError(f"{block}: the fit misses the transfer by {100 * worst:.1f} % at worst")

    # the measured complex response must resonate on the side that the fitted w gives
    plus, minus = complex_gains(transfer)
    side = np.sign(np.mean([parameters[channel]["w"] for channel in CHANNELS]))
    if side == 0 or (side > 0) != (np.max(np.abs(plus)) > np.max(np.abs(minus))):
        raise ValueError(f"{block}: the fitted cross-coupling disagrees with the side of the measured resonance")

    values = {}
    for channel in CHANNELS:
        for name in ("k", "w", "loss", "tau", "tau2", "zero", "cross"):
            values[f"{block}_{channel}_{name}"] = float(parameters[channel].get(name, 0.0))
    diagnostics = {f"{block}_fit_rms": rms, f"{block}_fit_worst": worst}
    return values, diagnostics


def integrator_parameters(folder, full_scale_ua, diagnostics=None, runs=None, tune=""):
    """int1 and int2 fitted per channel from their 2x2 AC transfers at the range given.

    diagnostics, where given, is a dict that receives the fit residuals.
    """
    values = {}
    for block in ("int1", "int2"):
        frequency, transfer, _ = small_signal(folder, block, full_scale_ua, runs, tune)
        block_values, block_diagnostics = fit_block(block, frequency, transfer)
        values.update(block_values)
        if diagnostics is not None:
            diagnostics.update(block_diagnostics)
    return values


def curve_tables(folder):
    """Write ota1_curve.txt and ota2_curve.txt (vid vout_i vout_q) from the curve benches."""
    folder = Path(folder)
    for ota in ("ota1", "ota2"):
        curve = folder / "curve.txt"
        curve.unlink(missing_ok=True)
        run_deck(folder, f"{ota}_curve", BENCHES / f"{ota}_curve.sp", shared=True)
        drive, (output_i, output_q) = read_columns(curve, 2)
        if np.any(np.diff(drive) <= 0):
            raise ValueError(f"{ota}: the drive of the curve does not increase")
        for channel, output in zip(CHANNELS, (output_i, output_q)):
            # a rail may flatten the ends of a curve that is swept wide enough for both channels
            steps = np.diff(output)
            if not (np.all(steps >= 0) or np.all(steps <= 0)) or not np.any(steps):
                raise ValueError(f"{ota}: the {channel} curve is not monotonic")
            if not (output.min() < 0 < output.max()):
                raise ValueError(f"{ota}: the {channel} curve does not span both rails")
        table = folder / f"{ota}_curve.txt"
        table.write_text(
            "".join(f"{x:.9e} {y:.9e} {z:.9e}\n" for x, y, z in zip(drive, output_i, output_q))
        )
        curve.unlink()


def noise_groups(block, device):
    """Group of a device of the small-signal decks, by its ngspice name (type letter, path)."""
    kind, _, path = device.partition(".")
    if block == "int1":
        if ".xdaci." in path or ".xdacq." in path:
            return "DAC legs"
        if ".xint1." in path:
            return "Rc1" if kind == "r" else "ota1"
        if ".xint2." in path:
            return "int2"
        return "other"
    if path.startswith("xdut."):
        if kind == "r":
            # R2 runs from the v1 pins into the summing nodes, Rc2 from the v2 pins
            return "R2" if path.startswith("xdut.xr2") else "Rc2"
        return "ota2"
    return "other"


def referred_block_noise(block, frequency, transfer, noise):
    """Input-referred density per channel, total and by group, averaged over both channels."""
    totals, groups, dropped = [], {}, []
    for channel in CHANNELS:
        noise_frequency, total, devices = device_noise(noise[channel], dropped=dropped)
        totals.append(referred_noise(noise_frequency, total, frequency, transfer, channel))
        for device, density in devices.items():
            group = noise_groups(block, device)
            referred = referred_noise(noise_frequency, density, frequency, transfer, channel) / 2
            groups[group] = groups.get(group, 0) + referred
    return noise_frequency, (totals[0] + totals[1]) / 2, groups, sorted(set(dropped))


def noise_parameters(folder, full_scale_ua, diagnostics=None, runs=None, report=print, tune=""):
    """Input-referred noise of int1 (A^2/Hz at the Norton input) and of int2 (V^2/Hz at v1),
    each as white density and flicker corner.

    report receives the table of each group's share; diagnostics, where given, the fit
    deviations and each resistor group's noise over its thermal estimate.
    """
    checks = {}
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    values = {}
    thermal = 4 * BOLTZMANN * temperature
    expected = {
        "int1": {"DAC legs": thermal / DAC_LEGS[full_scale_ua], "Rc1": thermal / (2 * RC1)},
        "int2": {"R2": 2 * thermal * R2, "Rc2": 2 * thermal * R2**2 / RC2},
    }
    for number, block in ((1, "int1"), (2, "int2")):
        frequency, transfer, noise = small_signal(folder, block, full_scale_ua, runs, tune)
        noise_frequency, total, groups, dropped = referred_block_noise(block, frequency, transfer, noise)
        white, corner, worst = flicker_fit(noise_frequency, total)
        values[f"noise{number}_white"] = white
        values[f"noise{number}_corner"] = corner

        unit = "A" if number == 1 else "V"
        power = band_power(noise_frequency, total, BAND_LOW, BAND_HIGH)
        report(f"{block} noise, input-referred, {BAND_LOW / 1e3:g} kHz to {BAND_HIGH / 1e6:g} MHz, range {full_scale_ua:g} uA")
        report(f"  {'group':10s} {'rms density':>14s} {'share':>7s} {'at 1 MHz':>14s} {'thermal estimate':>17s}")
        parts = {group: band_power(noise_frequency, density, BAND_LOW, BAND_HIGH) for group, density in groups.items()}
        for group in sorted(parts, key=parts.get, reverse=True):
            part, density, estimate = parts[group], groups[group], expected[block].get(group)
            report(
                f"  {group:10s} {np.sqrt(part / (BAND_HIGH - BAND_LOW)):11.3e} {unit}/rtHz {100 * part / power:6.1f}%"
                f" {np.sqrt(density[-1]):11.3e} {unit}/rtHz"
                + (f" {np.sqrt(estimate):11.3e} {unit}/rtHz" if estimate else "")
            )
        report(
            f"  {'total':10s} {np.sqrt(power / (BAND_HIGH - BAND_LOW)):11.3e} {unit}/rtHz,"
            f" white (1 + corner/f) fits within {100 * worst:.1f} %"
        )
        if dropped:
            report(f"  left out, no noise value from the kit's model: {', '.join(dropped)}")

        # the kit's poly resistors must make their thermal noise in the run (top of the sweep)
        for group, estimate in expected[block].items():
            ratio = groups.get(group, np.zeros(1))[-1] / estimate
            checks[f"noise{number}_{group.lower().replace(' ', '_')}_ratio"] = float(ratio)
            if not 0.5 < ratio < 2:
                raise ValueError(f"{block}: {group} make {ratio:.2f} of their thermal noise at 1 MHz")
        checks[f"noise{number}_fit_worst"] = worst
    if diagnostics is not None:
        diagnostics.update(checks)
    return values

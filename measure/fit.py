"""Fits of the real-number model's integrators and noise terms to small-signal runs.

A pair of cross-coupled integrators (channels i and q) is modelled per channel as

    s x_ch = k_ch u_ch - w_ch (1 - s cross_ch) v_other sign_ch - loss_ch x_ch,
    v_ch = x_ch (1 + s zero_ch) / (1 + s tau_ch + s^2 tau2_ch^2)

with sign_i = +1 and sign_q = -1, so that a positive w puts the complex pole at +w / (2 pi).
A negative zero is a zero in the right half-plane: the input current that flows through the
integrating capacitor straight into the amplifier's output. cross is a delay of the
cross-coupling: near the complex resonance w it damps the pair by about -w^2 cross, which a fit
without it can only show as a negative leak.
A transfer is an array T[frequency, output, drive] over the channels (i, q).
"""

from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

CHANNELS = ("i", "q")
NAMES = ("k", "w", "loss", "tau", "tau2")
ZERO_NAMES = NAMES + ("zero",)


def _check_sweep(frequency, transfer, shortest=8):
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or frequency.size < shortest:
        raise ValueError(f"the sweep holds fewer than {shortest} frequencies")
    if transfer.shape != (frequency.size, 2, 2):
        raise ValueError(f"a transfer of shape {transfer.shape} does not match {frequency.size} frequencies by 2 by 2")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfer))):
        raise ValueError("the transfer holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and increase")
    if np.any(np.abs(np.linalg.det(transfer)) == 0):
        raise ValueError("the transfer is singular at some frequency")
    return frequency, transfer


def integrator_transfer(frequency, parameters):
    """Transfer T[f, output, drive] of the integrator pair for parameters {ch: {k, w, loss, tau, tau2}};
    tau2 may be left out for a first-order closed loop, zero, where given, adds the zero, and
    cross the delay of the cross-coupling."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    i, q = (parameters[channel] for channel in CHANNELS)

    def lag(channel):
        return (1 + s * channel["tau"] + (s * channel.get("tau2", 0.0)) ** 2) / (1 + s * channel.get("zero", 0.0))

    matrix = np.empty((s.size, 2, 2), complex)
    matrix[:, 0, 0] = (s + i["loss"]) * lag(i)
    matrix[:, 0, 1] = i["w"] * (1 - s * i.get("cross", 0.0))
    matrix[:, 1, 0] = -q["w"] * (1 - s * q.get("cross", 0.0))
    matrix[:, 1, 1] = (s + q["loss"]) * lag(q)
    return np.linalg.inv(matrix) * np.array([i["k"], q["k"]])[None, None, :]


def complex_gains(transfer):
    """Gains of the pair to a complex tone at +f and at -f, as the loop sees them.

    A tone at +f has Q lagging I by 90 degrees (drive phasors 1 and -j); at -f Q leads.
    """
    transfer = np.asarray(transfer, dtype=complex)
    positive = transfer @ np.array([1, -1j])
    negative = transfer @ np.array([1, 1j])
    plus = (positive[:, 0] + 1j * positive[:, 1]) / 2
    minus = (np.conj(negative[:, 0]) + 1j * np.conj(negative[:, 1])) / 2
    return plus, minus


def _initial_guess(frequency, transfer):
    # row ch of the inverse transfer is ((s + loss)(1 + s tau) / k, w / k): the lowest
    # frequency gives k and the loss, the rest of the sweep tau
    omega = 2 * np.pi * frequency
    inverse = np.linalg.inv(transfer)
    guess = {}
    for row, channel in enumerate(CHANNELS):
        diagonal = inverse[:, row, row]
        if diagonal[0].imag == 0:
            raise ValueError(f"channel {channel} shows no integration")
        k = omega[0] / diagonal[0].imag
        loss = diagonal[0].real * k
        upper = slice(frequency.size // 2, None)
        tau = np.median((loss - diagonal[upper].real * k) / omega[upper] ** 2)
        sign = 1 if row == 0 else -1
        guess[channel] = {
            "k": k,
            "w": sign * np.median(inverse[:, row, 1 - row].real) * k,
            "loss": max(loss, 0.0),
            "tau": max(tau, 0.0),
            "tau2": max(tau, 0.0) / 4,
        }
    return guess


def fit_integrator(frequency, transfer, zero=False, cross=False):
    """Fit the pair's parameters to a measured 2x2 transfer, with the closed loop's zero where
    zero is true and the delay of the cross-coupling where cross is true.

    Returns ({ch: {k, w, loss, tau, tau2[, zero][, cross]}}, rms residual, largest residual); a residual
    is the distance of model from measurement in the Frobenius norm, over that of the
    measurement, at one frequency.
    """
    frequency, transfer = _check_sweep(frequency, transfer)
    guess = _initial_guess(frequency, transfer)
    names = (ZERO_NAMES if zero else NAMES) + (("cross",) if cross else ())
    top = 2 * np.pi * frequency[-1]
    for channel in CHANNELS:
        guess[channel]["zero"] = -0.1 / top
        guess[channel]["cross"] = 0.0
    scale = np.array([abs(guess[channel][name]) for channel in CHANNELS for name in names])
    # loss and tau may start at zero, so they are scaled by the sweep instead
    for index, name in enumerate(names * 2):
        if name == "loss":
            scale[index] = max(scale[index], 2 * np.pi * frequency[0])
        elif name in ("tau", "tau2", "zero"):
            scale[index] = max(scale[index], 0.01 / top)
        elif name == "cross":
            scale[index] = 10 / top
        elif scale[index] == 0:
            scale[index] = 1.0
    norm = np.linalg.norm(transfer, axis=(1, 2))

    def unpack(x):
        values = x * scale
        width = len(names)
        return {channel: dict(zip(names, values[width * row : width * (row + 1)])) for row, channel in enumerate(CHANNELS)}

    def residual(x):
        error = (integrator_transfer(frequency, unpack(x)) - transfer) / norm[:, None, None]
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    start = np.array([guess[channel][name] for channel in CHANNELS for name in names]) / scale
    lower = np.array([0 if name in ("loss", "tau", "tau2") else -np.inf for name in names * 2])
    solution = least_squares(residual, start, bounds=(lower, np.inf), xtol=1e-10, ftol=1e-10, gtol=1e-10, max_nfev=2000)
    if not solution.success:
        raise ValueError(f"the integrator fit did not converge: {solution.message}")
    parameters = unpack(solution.x)
    error = np.linalg.norm(integrator_transfer(frequency, parameters) - transfer, axis=(1, 2)) / norm
    return parameters, float(np.sqrt(np.mean(error**2))), float(np.max(error))


def read_raw(path):
    """Real vectors of an ngspice ASCII raw file: {name: array}, the scale first."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if header.get("Flags") != "real":
        raise ValueError(f"{path}: not a raw file of real vectors")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: the header gives no counts of variables and points")
    names = []
    for line in lines[index + 1 : index + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise ValueError(f"{path}: garbled variable line: {line.strip()[:60]}")
        names.append(fields[1])
    start = index + 1 + count
    if len(names) != count or start >= len(lines) or lines[start].strip() != "Values:":
        raise ValueError(f"{path}: the variable list is cut short")
    numbers = []
    for line in lines[start + 1 :]:
        numbers.extend(line.split())
    if len(numbers) != points * (count + 1):
        raise ValueError(f"{path}: {len(numbers)} numbers, expected {points * (count + 1)}")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number")
    if np.any(table[:, 0] != np.arange(points)):
        raise ValueError(f"{path}: the points are not numbered in order")
    values = table[:, 1:]
    # a device's own noise may be nan (the kit's fully-on nfet_03v3_nvt switch), which
    # device_noise leaves out; the scale and the spectra must be numbers
    for column, name in enumerate(names):
        if (column == 0 or name.endswith("_spectrum")) and not np.all(np.isfinite(values[:, column])):
            raise ValueError(f"{path}: a value is not finite")
    return {name: values[:, column] for column, name in enumerate(names)}


def device_noise(vectors, output="onoise_spectrum", dropped=None):
    """Frequency, total output density and each device's output density, all squared (per Hz).

    ngspice lists every device as onoise_DEVICE and its mechanisms as onoise_DEVICE_PART, with a
    dot in place of either underscore for some models; only the device totals are kept, and
    they must add up to the output's own density. A device whose density is not a number is
    left out of the shares (ngspice leaves it out of the total too) and its name goes to
    dropped, where a list is given.
    """
    if "frequency" not in vectors or output not in vectors:
        raise ValueError(f"the noise run holds no frequency or {output}")
    names = {name for name in vectors if name[:7] in ("onoise_", "onoise.") and name != output}

    def mechanism(name):
        cuts = [index for index, letter in enumerate(name) if letter in "._" and index > 7]
        return any(name[:index] in names for index in cuts)

    devices = sorted(name for name in names if not mechanism(name))
    if not devices:
        raise ValueError("the noise run lists no device")
    total = vectors[output] ** 2
    if not np.all(np.isfinite(total)):
        raise ValueError(f"{output} is not finite")
    shares = {name[7:]: vectors[name] ** 2 for name in devices if np.all(np.isfinite(vectors[name]))}
    if dropped is not None:
        dropped.extend(name[7:] for name in devices if name[7:] not in shares)
    if not shares:
        raise ValueError("no device of the noise run has a noise value")
    summed = sum(shares.values())
    if np.any(np.abs(summed - total) > 0.01 * total):
        raise ValueError("the devices' noise does not add up to the output noise")
    return vectors["frequency"], total, shares


def referred_noise(frequency, density, transfer_frequency, transfer, channel):
    """Output density (squared, per Hz) of one channel referred to an input of that channel.

    I and Q are copies, so both inputs carry the same uncorrelated noise and the output
    density is divided by the sum of both squared gains into that output.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer_frequency, transfer = _check_sweep(transfer_frequency, transfer, shortest=2)
    row = CHANNELS.index(channel)
    gain = np.empty(frequency.size)
    for index, point in enumerate(frequency):
        match = np.nonzero(np.isclose(transfer_frequency, point, rtol=1e-6, atol=0))[0]
        if match.size != 1:
            raise ValueError(f"the transfer has no point at {point:g} Hz")
        gain[index] = np.sum(np.abs(transfer[match[0], row, :]) ** 2)
    return np.asarray(density, dtype=float) / gain


def flicker_fit(frequency, density):
    """Fit density = white (1 + corner / f) in relative terms; returns white, corner and the
    largest relative deviation of the fit."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 3:
        raise ValueError("frequency and density must be records of the same length, 3 or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the density holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and increase")
    if np.any(density <= 0):
        raise ValueError("the density is not positive everywhere")
    basis = np.stack([np.ones_like(frequency), 1 / frequency], axis=1) / density[:, None]
    (white, flicker), _ = nnls(basis, np.ones_like(frequency))
    if white <= 0:
        raise ValueError("the density has no white part")
    fitted = white + flicker / frequency
    return float(white), float(flicker / white), float(np.max(np.abs(fitted / density - 1)))


def band_power(frequency, density, low, high):
    """Integral of a density from low to high, trapezoidal in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise ValueError(f"the sweep holds fewer than two points from {low:g} to {high:g} Hz")
    values = np.asarray(density, dtype=float)[inside]
    return float(np.trapezoid(values, frequency[inside]))

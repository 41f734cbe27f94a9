"""Untrimmed image rejection of one mismatch sample, from the comparator, DAC and integrator
runs of that sample and the loop fit's linearised loop."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.waves import read_table  # noqa: E402
from model import loopfit  # noqa: E402
from model.quantizer import range_level  # noqa: E402
from model.spice import SimulationError, run_deck  # noqa: E402

TONE = 500e3


def measured_transfer(folder, full_scale_ua, comparators, tune=""):
    """v1 and v2 phasors of both channels for a +500 kHz input current of unit amplitude.

    Returns (v1i, v1q, v2i, v2q) in V/A from an AC run of the modulator with its clock held and
    a DC servo on each comparator's input.
    """
    level = range_level(full_scale_ua)
    data = Path(folder) / "transfer.txt"
    data.unlink(missing_ok=True)
    settings = " ".join(
        f"weight{channel}={comparators[f'cmp_{channel}_weight0']} offset{channel}={comparators[f'cmp_{channel}_offset']}"
        for channel in ("i", "q")
    )
    log = run_deck(folder, "mismatch_ac", ROOT / "benches" / "mismatch_ac.sp", f".param dacrange={level} {settings}\n{tune}")
    lines = log.read_text().splitlines()
    for name in ("op_offset_v", "servo_i_ua", "servo_q_ua"):
        found = [line for line in lines if line.startswith(f"{name} = ")]
        if len(found) != 1:
            raise SimulationError(f"mismatch_ac printed no {name}; see {log}")
        print(found[0])
    # wrdata gives frequency, real and imaginary part of each vector
    table = read_table(data, 12)
    rows = np.nonzero(np.abs(table[:, 0] - TONE) < 1)[0]
    if rows.size != 1:
        raise SimulationError(f"{data} holds no single point at {TONE:g} Hz")
    row = table[rows[0]]
    return tuple(row[3 * k + 1] + 1j * row[3 * k + 2] for k in range(4))


def quantizer_gain(corner, weight, periods=4096, settle=512):
    """Gain of each 1-bit quantizer in the loop fit's units, from a -6 dBFS tone at +500 kHz.

    It is the least-squares slope of the decision against the quantizer input, both channels.
    """
    phi, gamma, output = _maps(corner, weight)
    state = np.zeros(5, complex)
    state[0] = 10 ** (-6 / 20)
    product, power = 0.0, 0.0
    for n in range(periods + settle):
        y = output @ state
        decision = np.sign(y.real) + 1j * np.sign(y.imag)
        if n >= settle:
            product += decision.real * y.real + decision.imag * y.imag
            power += abs(y) ** 2
        state = phi @ state + gamma * decision
    return product / power


def loop_gain(frequency, corner, weight, gain):
    """Loop gain of the loop fit's linearised loop at the signed frequency, quantizer gain `gain`."""
    phi, gamma, output = _maps(corner, weight)
    z = np.exp(2j * np.pi * frequency / loopfit.CLOCK)
    response = output[1:] @ np.linalg.solve(z * np.eye(4) - phi[1:, 1:], gamma[1:])
    return -gain * response


def _maps(corner, weight):
    if corner not in loopfit.CORNERS:
        raise ValueError(f"the loop fit has no constants for corner {corner}")
    scale, tau1, tau2 = loopfit.CORNERS[corner]
    periods = 1e-9 * loopfit.CLOCK
    return loopfit.period_maps(scale, tau1 * periods, tau2 * periods, 1 / 0.6, weight, *loopfit.ZEROS, 1.0, TONE)


def image_ratio(dac_step_i, dac_step_q, filter_i, filter_q, image_loop_gain):
    """Image over tone at the bitstreams, complex, for a tone at +f at the input.

    In the band the loop makes the bits follow the input current over each channel's DAC
    charge, so the DAC gain mismatch d = (gI - gQ) / (gI + gQ) enters in full. The filter's own
    I/Q mismatch makes an image at -f inside the loop, where the return difference 1 + L(-f)
    suppresses it. filter_i and filter_q are the transfers of each channel from its input
    current to its quantizer input, the Q transfer without its 90 degrees, so the filter's
    image is h = (filter_i - filter_q) / (filter_i + filter_q). Linearising the loop with both
    as small image terms gives

        image / tone = (-L(-f) d + conj(h)) / (1 + L(-f))

    which a loop of separate I and Q states with unequal DAC gains and weights reproduces
    within 0.6 dB.
    """
    dac = (dac_step_i - dac_step_q) / (dac_step_i + dac_step_q)
    filter_image = np.conj((filter_i - filter_q) / (filter_i + filter_q))
    return (-dac * image_loop_gain + filter_image) / (1 + image_loop_gain)


def path_mismatch(ratio):
    """Gain (dB) and phase (degrees) of the Q path over the I path that give the image ratio."""
    quotient = (1 - np.conj(ratio)) / (1 + np.conj(ratio))
    return 20 * np.log10(abs(quotient)), np.degrees(np.angle(quotient))


def _mismatch(first, second):
    quotient = second / first
    return 20 * np.log10(abs(quotient)), np.degrees(np.angle(quotient))


def estimate(folder, full_scale_ua, corner, comparators, dac, tune=""):
    """Print each path's mismatch and the untrimmed image-rejection estimate of one sample.

    comparators and dac are the parameters of model.quantizer from the same run, so that the
    model's irr study, which has them already, gives the estimate without running them again.
    Returns the estimate in dB.
    """
    for channel in ("i", "q"):
        print(f"cmp_{channel}_weight = {comparators[f'cmp_{channel}_weight']:.4f}")
        print(f"cmp_{channel}_weight0 = {comparators[f'cmp_{channel}_weight0']:.4f}")
        print(f"cmp_{channel}_offset_mv = {comparators[f'cmp_{channel}_offset'] * 1e3:.3f}")
    print(f"cmp_delay_ns = {comparators['cmp_delay'] * 1e9:.4f}")

    steps = {}
    for channel in ("i", "q"):
        one, zero = dac[f"dac_{channel}_charge1"], dac[f"dac_{channel}_charge0"]
        steps[channel] = (one - zero) / 2
        print(f"dac_{channel}_charge1_fc = {one * 1e15:.4f}")
        print(f"dac_{channel}_charge0_fc = {zero * 1e15:.4f}")
    print(f"dac_gain_mismatch_pct = {(steps['q'] / steps['i'] - 1) * 100:.4f}")

    # Q transfers with their 90 degrees taken out: the tone at +f has Q lagging I
    print("integrators: AC run of benches/mismatch_ac.sp at 500 kHz")
    v1i, v1q, v2i, v2q = measured_transfer(folder, full_scale_ua, comparators, tune)
    v1q, v2q = 1j * v1q, 1j * v2q
    print(f"int1_i_kohm = {abs(v1i) / 1e3:.3f}")
    print(f"int1_q_kohm = {abs(v1q) / 1e3:.3f}")
    gain, phase = _mismatch(v1i, v1q)
    print(f"int1_gain_mismatch_db = {gain:.5f}")
    print(f"int1_phase_mismatch_deg = {phase:.4f}")
    print(f"int2_i_gain = {abs(v2i / v1i):.4f}")
    print(f"int2_q_gain = {abs(v2q / v1q):.4f}")
    gain, phase = _mismatch(v2i / v1i, v2q / v1q)
    print(f"int2_gain_mismatch_db = {gain:.5f}")
    print(f"int2_phase_mismatch_deg = {phase:.4f}")

    # small signals about v2 = 0: the weight there is the slope between the levels next to it
    filter_i = v1i + comparators["cmp_i_weight0"] * v2i
    filter_q = v1q + comparators["cmp_q_weight0"] * v2q
    gain, phase = _mismatch(filter_i, filter_q)
    print(f"filter_gain_mismatch_db = {gain:.5f}")
    print(f"filter_phase_mismatch_deg = {phase:.4f}")

    weight = (comparators["cmp_i_weight0"] + comparators["cmp_q_weight0"]) / 2
    quantizer = quantizer_gain(corner, weight)
    signal_gain = loop_gain(TONE, corner, weight, quantizer)
    image_gain = loop_gain(-TONE, corner, weight, quantizer)
    print(f"loop_gain_tone_db = {20 * np.log10(abs(signal_gain)):.2f}")
    print(f"loop_return_image_db = {20 * np.log10(abs(1 + image_gain)):.2f}")

    ratio = image_ratio(steps["i"], steps["q"], filter_i, filter_q, image_gain)
    gain, phase = path_mismatch(ratio)
    print(f"path_gain_mismatch_db = {gain:.5f}")
    print(f"path_phase_mismatch_deg = {phase:.4f}")
    figure = -20 * np.log10(abs(ratio))
    print(f"irr_estimate_db = {figure:.2f}")
    return figure

"""Loop fit of the complex second-order CIFF modulator.

Time is counted in clock periods T and int1's state in units of I_FS T, the charge of one
full-scale RZ pulse. Per channel pair (complex, I + jQ):

    u'  = j w_in u                                  input tone, in units of I_FS
    x1' = u - 2 d p(t) + j w1 v1                    int1 charge, RZ pulse p(t) on [t_d, t_d + 1/2)
    v1' = (x1 - v1) / tau1                          int1 closed-loop pole
    x2' = v1 / (k a) + j w2 v2                      int2, R2 C2 = a T, scaled by the RC corner k
    v2' = (x2 - v2) / tau2                          int2 closed-loop pole
    y   = v1 + c v2,  d = sgn(Re y) + j sgn(Im y)   decision at each rising edge

w1 and w2 are the cross-coupling zeros, scaled by 1/k. The equations are linear between
decisions, so each period is stepped exactly with matrix exponentials, for a batch of
corners and amplitudes at once.
"""

import argparse
import itertools
import sys
from pathlib import Path

import numpy as np
from scipy.linalg import expm

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import sndr_db  # noqa: E402

CLOCK = 64e6
BAND = 1e6
TONE = 500e3
RECORD = 32768
SETTLE = 512
# the noise-transfer zeros at tt: int1's and int2's cross-coupling resonances
ZEROS = (211e3, 790e3)

CORNERS = {
    # name: RC scale, int1 and int2 closed-loop time constants in ns
    "tt": (1.0, 3.25, 2.0),
    "ss_cold": (1.245, 3.7, 2.5),
    "ff_hot": (0.78, 2.7, 1.6),
}

# the tuned loop: the searched code holds the RC scale within half a code step, and the slow end
# of the passives (ss, 1.62 V, 85 C) has the slowest int1
TUNED_CORNERS = {
    "tt": (1.0, 3.25, 2.0),
    "ss_cold": (1.0, 3.7, 2.5),
    "ff_hot": (1.0, 2.7, 1.6),
    "slow_hot": (1.029, 4.7, 2.5),
    "fast_cold": (0.971, 2.7, 1.6),
}


def period_maps(rc_scale, tau1, tau2, ratio, weight, zero1, zero2, delay, tone, q2=None):
    """Return (Phi, Gamma): state after one period from the state and the decision.

    q2, where given, is the quality factor of int2's resonator, a loss of w2 / (2 q2).
    """
    w_in = 2 * np.pi * tone / CLOCK
    w1 = 2 * np.pi * zero1 / CLOCK / rc_scale
    w2 = 2 * np.pi * zero2 / CLOCK / rc_scale
    a = np.zeros((5, 5), complex)
    a[0, 0] = 1j * w_in
    a[1, 0], a[1, 2] = 1, 1j * w1
    a[2, 1], a[2, 2] = 1 / tau1, -1 / tau1
    a[3, 2], a[3, 4] = 1 / (rc_scale * ratio), 1j * w2 - (w2 / (2 * q2) if q2 else 0)
    a[4, 3], a[4, 4] = 1 / tau2, -1 / tau2
    b = np.zeros(5, complex)
    b[1] = -2

    def hold(duration, drive):
        # exact step over `duration` with a constant drive, via an augmented exponential
        augmented = np.zeros((6, 6), complex)
        augmented[:5, :5] = a * duration
        augmented[:5, 5] = b * drive * duration
        step = expm(augmented)
        return step[:5, :5], step[:5, 5]

    start = 0.25 * delay
    before, _ = hold(start, 0)
    during, kick = hold(0.5, 1)
    after, _ = hold(1 - start - 0.5, 0)
    phi = after @ during @ before
    gamma = after @ kick
    return phi, gamma, np.array([0, 0, 1, 0, weight], complex)


def simulate(cases, amplitudes, record=RECORD, tone=TONE, q2=None):
    """Complex bitstreams for every (case, amplitude) pair; cases are period_maps arguments."""
    phis, gammas, outputs = [], [], []
    for case in cases:
        for _ in amplitudes:
            phi, gamma, output = period_maps(*case, tone=tone, q2=q2)
            phis.append(phi)
            gammas.append(gamma)
            outputs.append(output)
    phi = np.array(phis)
    gamma = np.array(gammas)
    output = np.array(outputs)
    state = np.zeros((len(phi), 5), complex)
    state[:, 0] = np.tile(amplitudes, len(cases))
    bits = np.empty((len(phi), record + SETTLE), complex)
    for n in range(record + SETTLE):
        y = np.einsum("bi,bi->b", output, state)
        decision = np.where(y.real > 0, 1, -1) + 1j * np.where(y.imag > 0, 1, -1)
        bits[:, n] = decision
        state = np.einsum("bij,bj->bi", phi, state) + gamma * decision[:, None]
    return bits[:, SETTLE:], np.abs(state[:, 1:]).max(axis=1)


def sqnr_db(bits, tone=TONE):
    """SQNR in the complex band 0 to +BAND, DC bin excluded, Blackman-Harris window."""
    count = bits.shape[-1]
    window = _blackman_harris(count)
    spectrum = np.abs(np.fft.fft(bits * window, axis=-1)) ** 2
    bin_width = CLOCK / count
    signal_bin = int(round(tone / bin_width))
    last_bin = int(BAND / bin_width)
    signal = spectrum[..., signal_bin - 4 : signal_bin + 5].sum(axis=-1)
    noise = spectrum[..., 5 : last_bin + 1].sum(axis=-1) - signal
    return 10 * np.log10(signal / noise)


def _blackman_harris(count):
    n = np.arange(count) / count
    return 0.35875 - 0.48829 * np.cos(2 * np.pi * n) + 0.14128 * np.cos(4 * np.pi * n) - 0.01168 * np.cos(6 * np.pi * n)


def peak_sqnr(ratio, weight, zero1, zero2, delays, amplitudes_db, record=RECORD, corners=None):
    """Peak SQNR at each corner (rows) and pulse delay (columns); a run-away loop counts -inf."""
    corners = CORNERS if corners is None else corners
    amplitudes = 10 ** (np.asarray(amplitudes_db) / 20)
    cases = [
        (scale, tau1, tau2, ratio, weight, zero1, zero2, delay)
        for (scale, tau1, tau2), delay in itertools.product(corners.values(), delays)
    ]
    # time constants are given in ns; the model counts periods
    cases = [(s, t1 * 1e-9 * CLOCK, t2 * 1e-9 * CLOCK, *rest) for s, t1, t2, *rest in cases]
    bits, states = simulate(cases, amplitudes, record)
    sqnr = sqnr_db(bits).reshape(len(cases), len(amplitudes))
    stable = states.reshape(len(cases), len(amplitudes)) < 50
    sqnr = np.where(stable, sqnr, -np.inf)
    return sqnr.max(axis=1).reshape(len(corners), len(delays))


def tone_study(weight, zero1, zero2, q2, record=RECORD, segment=1024):
    """SNDR of the -6 dBFS tone at tt over the whole record and over records of `segment` periods.

    This is the loop fit's prediction for the long transistor record (make spectrum), read with
    the same measure (measure/spectrum.py).
    """
    scale, tau1, tau2 = CORNERS["tt"]
    case = (scale, tau1 * 1e-9 * CLOCK, tau2 * 1e-9 * CLOCK, 1 / 0.6, weight, zero1, zero2, 1.0)
    bits = simulate([case], np.array([10 ** (-6 / 20)]), record, q2=q2)[0][0]
    whole = sndr_db(bits, CLOCK, TONE, (0, BAND))
    parts = [sndr_db(bits[k : k + segment], CLOCK, TONE, (0, BAND)) for k in range(0, record - segment + 1, segment)]
    return whole, np.mean(parts), np.std(parts), np.min(parts), len(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--fit", action="store_true", help="search R2 C2 and the v2 weight")
    parser.add_argument("--record", type=int, default=RECORD)
    parser.add_argument("--tone", action="store_true",
                        help="the -6 dBFS tone at tt, for comparison with the long transistor record")
    parser.add_argument("--weight", type=float, default=0.557, help="v2 weight for --tone")
    parser.add_argument("--zeros", type=float, nargs=2, default=ZEROS, help="zeros in Hz for --tone")
    parser.add_argument("--q2", type=float, default=None, help="int2 resonator Q for --tone")
    parser.add_argument("--zero1", action="store_true",
                        help="the tuned loop's worst peak SQNR against int1's zero, for the int1_resonance row")
    args = parser.parse_args()

    if args.zero1:
        delays = (0.65, 1.0, 1.35)
        amplitudes_db = (-12, -9, -6, -4, -3, -2)
        print(f"tuned loop, weight 0.557, {args.record} periods; worst over "
              + ", ".join(TUNED_CORNERS) + " and three pulse delays")
        for ratio in (0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15):
            table = peak_sqnr(1 / 0.6, 0.557, ZEROS[0] * ratio, ZEROS[1], delays, amplitudes_db,
                              args.record, TUNED_CORNERS)
            print(f"int1 zero x{ratio:.2f}: worst peak SQNR {table.min():.1f} dB")
        return

    if args.tone:
        whole, mean, spread, lowest, count = tone_study(args.weight, *args.zeros, args.q2, args.record)
        print(f"-6 dBFS at +500 kHz, tt, weight {args.weight}, zeros {args.zeros[0] / 1e3:.0f} and "
              f"{args.zeros[1] / 1e3:.0f} kHz, int2 Q {args.q2 or 'ideal'}")
        print(f"SNDR over {args.record} periods {whole:.1f} dB; over {count} records of 1024 periods "
              f"mean {mean:.1f} dB, standard deviation {spread:.1f} dB, lowest {lowest:.1f} dB")
        return

    zero1, zero2 = ZEROS
    delays = (0.65, 1.0, 1.35)
    amplitudes_db = (-12, -9, -6, -4, -3, -2)

    if args.fit:
        print("R2 C2    weight  worst peak SQNR (dB, short records)")
        best = None
        for ratio, weight in itertools.product((1 / 0.5, 1 / 0.6, 1 / 0.7), (0.5, 0.6, 0.7)):
            worst = peak_sqnr(ratio, weight, zero1, zero2, delays, amplitudes_db, 8192).min()
            print(f"T/{1 / ratio:4.2f}   {weight:5.2f}  {worst:6.1f}")
            if best is None or worst > best[0]:
                best = (worst, ratio, weight)
        print(f"best: R2 C2 = T/{1 / best[1]:.2f}, weight {best[2]:.2f}")

    ratio, weight = 1 / 0.6, 0.6
    table = peak_sqnr(ratio, weight, zero1, zero2, delays, amplitudes_db, args.record)
    print(f"R2 C2 = T/0.6, weight 0.6, zeros {zero1 / 1e3:.0f} and {zero2 / 1e3:.0f} kHz, {args.record} periods")
    print("corner    " + "  ".join(f"delay x{d:.2f}" for d in delays))
    for name, row in zip(CORNERS, table):
        print(f"{name:9s} " + "  ".join(f"{value:11.1f}" for value in row))
    print(f"worst peak SQNR {table.min():.1f} dB")

    late = peak_sqnr(ratio, weight, zero1, zero2, (2.0,), amplitudes_db, args.record)
    print(f"pulse on [T/2, T) instead: tt {late[0, 0]:.1f} dB, worst {late.min():.1f} dB")


if __name__ == "__main__":
    main()

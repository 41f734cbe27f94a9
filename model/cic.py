"""The -6 dBFS tone on the transistors and the decoding of its bitstream through rtl/cic.sv in
Icarus, shared by the tone bench and the model's agreement study: both read their bits the same
way, and at one corner and range they share one run of the deck (model/spice.py)."""

import os
import subprocess
from pathlib import Path

import numpy as np

from measure import cic_droop_db, frequency_sign, read_columns, sample_bits, tone_amplitude
from model.integrators import deck_text
from model.spice import run_deck

ROOT = Path(__file__).resolve().parent.parent
CLOCK = 64e6
PERIOD = 1 / CLOCK
CLOCK_START = 500e-9
WINDOW_START = 1.0e-6
DECIMATION = 8
ORDER = 3
OUTPUTS = 16
WARM_UP = 3
TONE = 500e3
TONE_DBFS = -6

# clock periods from the first edge that the decode reads: WARM_UP decimated samples ahead of the
# window fill the CIC, then OUTPUTS samples span one tone period
FIRST_CYCLE = int(np.ceil((WINDOW_START - CLOCK_START) / PERIOD)) - WARM_UP * DECIMATION
CYCLES = (WARM_UP + OUTPUTS) * DECIMATION


def window_bits(path, vdd):
    """The decode window's bits, sampled 3T/4 after each rising edge from a wrdata file of bi, bq."""
    time, (bit_i, bit_q) = read_columns(path, 2)
    first = CLOCK_START + (FIRST_CYCLE + 0.75) * PERIOD
    return (sample_bits(time, bit_i, first, PERIOD, CYCLES, vdd / 2),
            sample_bits(time, bit_q, first, PERIOD, CYCLES, vdd / 2))


def replay(bits, folder):
    """Run the bitstream through rtl/cic.sv in Icarus; return the decimated I and Q."""
    folder = Path(folder)
    bits_path = folder / "cic_bits.txt"
    out_path = folder / "cic_out.txt"
    bits_path.write_text("".join(f"{i} {q}\n" for i, q in bits))
    binary = folder / "cic_replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/cic.sv"),
                    str(ROOT / "benches/cic_replay.sv")], check=True)
    subprocess.run(["vvp", "-n", str(binary), f"+bits={bits_path}", f"+out={out_path}"], check=True,
                   stdout=subprocess.DEVNULL)
    rows = np.loadtxt(out_path, ndmin=2)
    if rows.ndim != 2 or rows.shape[1] != 2:
        raise ValueError(f"{out_path} is not two columns")
    return rows[:, 0], rows[:, 1]


def decode(bits_i, bits_q, scale_i, scale_q, full_scale_ua, folder):
    """Decoded tone of the window's bits (FIRST_CYCLE on, CYCLES long), referred to the Norton
    current through each channel's full scale in uA. Returns a dict of figures."""
    if not (scale_i > 0 and scale_q > 0):
        raise ValueError(f"no full scale ({scale_i}, {scale_q} uA)")
    if len(bits_i) != CYCLES or len(bits_q) != CYCLES:
        raise ValueError(f"the window holds {len(bits_i)} and {len(bits_q)} bits, expected {CYCLES}")
    out_i, out_q = replay(zip(bits_i, bits_q), folder)
    if out_i.size < WARM_UP + OUTPUTS:
        raise ValueError(f"the CIC gave {out_i.size} samples, expected {WARM_UP + OUTPUTS}")
    gain = DECIMATION**ORDER
    decoded = out_i[-OUTPUTS:] / gain * scale_i + 1j * out_q[-OUTPUTS:] / gain * scale_q

    rate = CLOCK / DECIMATION
    droop = 10 ** (cic_droop_db(TONE, CLOCK, DECIMATION, ORDER) / 20)
    amplitude = abs(tone_amplitude(decoded, TONE, rate)) / droop
    expected = full_scale_ua * 10 ** (TONE_DBFS / 20)
    image = abs(tone_amplitude(decoded, -TONE, rate)) / droop
    return {
        "decoded_ua": amplitude,
        "error_signed_db": 20 * np.log10(amplitude / expected),
        "sign": frequency_sign(decoded, TONE, rate),
        "offset_pct": abs(np.mean(decoded)) / ((scale_i + scale_q) / 2) * 100,
        "image_dbc": 20 * np.log10(max(image, 1e-12) / amplitude),
    }


def tone_run(folder, full_scale_ua):
    """Run benches/tone.sp and the replica of benches/pulse.sp on the sign-off header and
    netlist, both shared, and decode the tone's bits against the replica's full scale.

    Returns the logs of the tone and the replica and the decoded figures; raises
    SimulationError if a run fails and ValueError if the bits do not decode.
    """
    folder = Path(folder)
    params = f".param fs_ua={full_scale_ua}"
    replica = run_deck(folder, "pulse", deck_text(ROOT / "benches" / "pulse.sp"), params, shared=True)
    scale_i, scale_q = np.loadtxt(folder / "fullscale.txt")
    tone = run_deck(folder, "tone", deck_text(ROOT / "benches" / "tone.sp"), params, shared=True)
    bits_i, bits_q = window_bits(folder / "bits.txt", float(os.environ["SIGNOFF_VDD"]))
    return tone, replica, decode(bits_i, bits_q, scale_i, scale_q, full_scale_ua, folder)

"""Replay of a saved transistor record through the model, one period at a time.

At each clock edge of the record the model takes the transistor's v1 and v2, their slopes and
that period's bits, steps one period alone, and is compared with the record at the next edge. Each ideal
integrator state is the charge that its input has delivered: the output plus the charge held
on the summing nodes, x1 = v1 + s1 / beta1 with beta1 = C1 / (C1 + 2 Cn) from the model's C1
and the Norton 5 pF (the OTA's input and wiring capacitance are left out), and x2 = v2 + s2,
whose summing nodes hold only parasitics.

The v1 residual over the integration gain is a charge; over the full-scale charge of one
period it is the model's error referred to the input, in the bitstream's own units. Its part
that follows the tone is a gain error, which the agreement row judges; the rest is what adds
to the record's noise, and is read with the SNDR measure's own fit of the tone and the mean.
"""

import os
import subprocess
from pathlib import Path

import numpy as np

from measure import band_noise, power_spectrum

CLOCK = 64e6
PERIOD = 1 / CLOCK
CLOCK_START = 500e-9
# the bench clock crosses half the supply 100 ps into its 200 ps edge: the model's time zero
EDGE_CROSSING = 0.1e-9
BAND = (0, 1e6)
TONE = 500e3
NORTON_CAPACITANCE = 5e-12
RECORDS = Path("build/spectrum")


def record_path(corner, full_scale_ua, phase, periods=1024, tmax_ps=100, rtol=1e-4):
    label = f"{full_scale_ua:g}".replace(".", "p") + "ua"
    return RECORDS / f"{corner}_{label}_{periods}p_{tmax_ps:g}ps_rtol{rtol:g}_phase{phase:g}.npz"


def edge_states(record):
    """v1, v2, the summing nodes s1 and s2 and the slopes of v1 and v2, for both channels at every
    clock edge of the record's bits."""
    time = record["time"]
    names = [str(name) for name in record["state_names"]]
    states = dict(zip(names, record["states"]))
    bits = record["bits"]
    periods = bits.shape[1]
    first_edge = float(record["first_bit"]) - 0.75 * PERIOD + EDGE_CROSSING
    edges = first_edge + PERIOD * np.arange(periods)
    step = PERIOD / 16
    if edges[0] - step < time[0] or edges[-1] + step > time[-1]:
        raise ValueError("the record does not cover every clock edge of its bits")
    columns = [np.interp(edges, time, states[name]) for name in ("v1i", "v1q", "v2i", "v2q")]
    nodes = [np.interp(edges, time, states[name]) for name in ("s1i", "s1q", "s2i", "s2q")]
    slopes = [(np.interp(edges + step, time, states[name]) - np.interp(edges - step, time, states[name])) / (2 * step)
              for name in ("v1i", "v1q", "v2i", "v2q")]
    return first_edge, np.array(columns), np.array(nodes), np.array(slopes), bits


def band_power(samples):
    """Power from 0 to +1 MHz without the DC bin, in the samples' own units squared."""
    frequency, power = power_spectrum(samples, CLOCK)
    offset = np.rint(frequency * samples.size / CLOCK).astype(int)
    in_band = (frequency >= BAND[0]) & (frequency <= BAND[1]) & (offset != 0)
    return power[in_band].sum()


def study_replay(folder, binary, values, full_scale_ua):
    folder = Path(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    phase = float(os.environ.get("SIGNOFF_PHASE", "0"))
    path = record_path(corner, full_scale_ua, phase)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run make spectrum CORNER={corner} first")
    record = np.load(path)
    first_edge, columns, nodes, slopes, bits = edge_states(record)

    # ideal integrator states from the charge on the summing nodes
    ideal = np.empty_like(columns)
    for index, channel in enumerate(("i", "q")):
        capacitance = 2 / values[f"int1_{channel}_k"]
        ideal[index] = columns[index] + nodes[index] * (capacitance + 2 * NORTON_CAPACITANCE) / capacitance
        ideal[2 + index] = columns[2 + index] + nodes[2 + index]
    rows = np.vstack([columns, ideal, slopes, bits]).T
    (folder / "replay_record.txt").write_text(
        "".join(" ".join(f"{value:.9e}" for value in row[:12]) + f" {int(row[12])} {int(row[13])}\n" for row in rows))
    amplitude = float(record["amplitude_ua"]) * 1e-6
    result = subprocess.run(
        [str(binary), "+params=params.txt", "+quiet", "+record=replay_record.txt", "+out=replay_out.txt",
         f"+amplitude={amplitude:.9e}", f"+phase={float(record['phase_deg']):.6f}", f"+first_edge={first_edge:.12e}"],
        cwd=folder, capture_output=True, text=True)
    (folder / "replay.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "%Fatal" in result.stdout + result.stderr:
        raise RuntimeError("the replay failed; see replay.log")
    predicted = np.loadtxt(folder / "replay_out.txt", ndmin=2)
    if predicted.shape != (rows.shape[0], 6):
        raise ValueError(f"replay_out.txt holds {predicted.shape}, expected ({rows.shape[0]}, 6)")

    # prediction of edge n against the record at edge n + 1
    residual = predicted[:-1, :4].T - columns[:, 1:]
    charge = (residual[0] / values["int1_i_k"], residual[1] / values["int1_q_k"])
    scale = [(values[f"dac_{channel}_charge1"] - values[f"dac_{channel}_charge0"]) / 2 for channel in ("i", "q")]
    error = charge[0] / scale[0] + 1j * charge[1] / scale[1]
    total_dbfs = 10 * np.log10(band_power(error))

    # the residual's noise, after the fit of the tone and the mean that the SNDR measure makes;
    # the record is cut to whole tone periods
    whole = (error.size // 128) * 128
    tone_power = (float(record["amplitude_ua"]) / full_scale_ua) ** 2
    residual_dbfs = 10 * np.log10(band_noise(error[:whole], CLOCK, TONE, BAND))
    noise_dbfs = 10 * np.log10(tone_power) - float(record["sndr_db"])
    flips = np.mean(predicted[:-1, 4:6] != bits[:, 1:].T) * 100

    print(f"record_sndr_db = {float(record['sndr_db']):.2f}")
    print(f"record_noise_dbfs = {noise_dbfs:.2f}")
    print(f"replay_total_dbfs = {total_dbfs:.2f}")
    print(f"replay_residual_dbfs = {residual_dbfs:.2f}")
    print(f"replay_margin_db = {noise_dbfs - residual_dbfs:.2f}")
    print(f"replay_v1_rms_mv = {np.sqrt(np.mean(residual[:2] ** 2)) * 1e3:.3f}")
    print(f"replay_v2_rms_mv = {np.sqrt(np.mean(residual[2:] ** 2)) * 1e3:.3f}")
    print(f"replay_v1_record_rms_mv = {np.sqrt(np.mean(columns[:2] ** 2)) * 1e3:.3f}")
    print(f"replay_flipped_pct = {flips:.2f}")

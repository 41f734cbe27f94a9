"""Measurements of the pawdsm benches: tones, impedance, steps and recorded bitstreams."""

from measure.tone import (
    cic_droop_db,
    frequency_sign,
    impedance,
    largest_impedance,
    tone_amplitude,
)
from measure.curve import smaller_range, transfer_gain_range
from measure.distortion import im3_dbc, image_rejection_db
from measure.loop import phase_margin, read_loop_gain, resonance_peak, smallest_phase_margin
from measure.spectrum import band_noise, power_spectrum, sndr_db
from measure.threshold import clocked_decisions, ramp_threshold, threshold_weight
from measure.step import largest_overshoot_pct, overshoot_pct
from measure.waves import read_columns, sample_bits

__all__ = [
    "cic_droop_db",
    "frequency_sign",
    "impedance",
    "largest_impedance",
    "tone_amplitude",
    "smaller_range",
    "transfer_gain_range",
    "im3_dbc",
    "image_rejection_db",
    "phase_margin",
    "read_loop_gain",
    "resonance_peak",
    "smallest_phase_margin",
    "band_noise",
    "power_spectrum",
    "sndr_db",
    "clocked_decisions",
    "ramp_threshold",
    "threshold_weight",
    "largest_overshoot_pct",
    "overshoot_pct",
    "read_columns",
    "sample_bits",
]

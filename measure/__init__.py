"""Measurements of the pawdsm benches: tones, impedance, steps and recorded bitstreams."""

from measure.tone import (
    cic_droop_db,
    frequency_sign,
    impedance,
    largest_impedance,
    tone_amplitude,
)
from measure.step import largest_overshoot_pct, overshoot_pct
from measure.waves import read_columns, sample_bits

__all__ = [
    "cic_droop_db",
    "frequency_sign",
    "impedance",
    "largest_impedance",
    "tone_amplitude",
    "largest_overshoot_pct",
    "overshoot_pct",
    "read_columns",
    "sample_bits",
]

"""Measurements of the pawdsm benches: tones, impedance, steps and recorded bitstreams."""

from measure.tone import (
    cic_droop_db,
    frequency_sign,
    impedance,
    tone_amplitude,
)
from measure.step import overshoot_pct
from measure.waves import read_columns, sample_bits

__all__ = [
    "cic_droop_db",
    "frequency_sign",
    "impedance",
    "tone_amplitude",
    "overshoot_pct",
    "read_columns",
    "sample_bits",
]

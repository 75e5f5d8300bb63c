"""Measurements of the lane bench on ngspice waveforms."""

from .crossings import crossings, transition_times
from .energy import EnergyPerBit, energy_per_bit, supply_energy
from .eye import EyeHeight, EyeWidth, eye_height, eye_width, mean_phase, phase_offset
from .pass_map import read_pass_map
from .prbs import (PRBS7_PERIOD, Alignment, align, bit_errors, first_bit_time, interleave_words,
                   prbs7, sample_at_edges)
from .waves import MeasureError, Waves, checked_trace, read_wrdata

__all__ = [
    "Alignment", "EnergyPerBit", "EyeHeight", "EyeWidth", "MeasureError", "PRBS7_PERIOD",
    "Waves", "align", "bit_errors", "checked_trace", "crossings", "energy_per_bit",
    "eye_height", "eye_width", "first_bit_time", "interleave_words", "mean_phase", "phase_offset", "prbs7",
    "read_pass_map", "read_wrdata", "sample_at_edges", "supply_energy", "transition_times",
]

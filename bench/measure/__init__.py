"""Measurements of the benches on ngspice waveforms."""

from .crossings import crossings, transition_times
from .energy import EnergyPerBit, energy_per_bit, supply_energy
from .eye import EyeHeight, EyeWidth, eye_height, eye_width, mean_phase, phase_offset
from .figures import MEASURE_ERRORS, Figures
from .latency import (Arrival, BoundaryCrossings, arrival, boundary_crossings, decodable_eye,
                      designed_bits, word_decision_edges)
from .pass_map import read_pass_map
from .prbs import (PRBS7_PERIOD, Alignment, align, bit_errors, first_bit_time, interleave_words,
                   prbs7, sample_at_edges, sampling_edges)
from .waves import MeasureError, Waves, checked_trace, read_wrdata

__all__ = [
    "Alignment", "Arrival", "BoundaryCrossings", "EnergyPerBit", "EyeHeight", "EyeWidth", "Figures",
    "MEASURE_ERRORS", "MeasureError", "PRBS7_PERIOD", "Waves", "align", "arrival", "bit_errors",
    "boundary_crossings", "checked_trace", "crossings", "decodable_eye", "designed_bits",
    "energy_per_bit", "eye_height", "eye_width", "first_bit_time", "interleave_words", "mean_phase",
    "phase_offset", "prbs7", "read_pass_map", "read_wrdata", "sample_at_edges", "sampling_edges",
    "supply_energy", "transition_times", "word_decision_edges",
]

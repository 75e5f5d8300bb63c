"""Reader of the byte model's parameter file, with the same rules as the model's own reader."""

import math
import re
from pathlib import Path

import numpy as np

CODES = 128

# Entry name and its count; "N" and "M" mark tables whose lengths must agree among themselves
ENTRIES = {
    "dt": 1, "vdd": 1, "vref": 1, "pad_low": 1,
    "line_rise": "N", "line_fall": "N", "couple_rise": "N", "couple_fall": "N",
    "tx_latency": 1, "dqs_tx_offset": 1, "dqs_tx_duty": 1,
    "rx_threshold": 64, "rx_slew": "M", "rx_delay_rise": "M", "rx_delay_fall": "M",
    "rx_delay_rise_down": "M", "rx_delay_fall_down": "M", "rx_sso": 1, "offset_sigma": 1,
    "dqs_even": CODES, "dqs_odd": CODES,
    "sampler_decision": 1, "clk4_delay": 1, "vddr_settle": 1, "rj_rms": 1, "noise_rms": 1,
    "rx_pulse_dead": 2, "rx_pulse_area": 2,
}

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class ParameterError(ValueError):
    pass


def read_parameters(path):
    """Entries of a parameter file by name: floats for single values, numpy arrays for tables."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    entries = {}
    counts = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        name = fields[0]
        where = f"{path.name} line {number}"
        if name not in ENTRIES:
            raise ParameterError(f"{where}: unknown name {name}")
        if name in entries:
            raise ParameterError(f"{where}: {name} given twice")
        if len(fields) < 2 or not fields[1].isdigit() or int(fields[1]) < 1:
            raise ParameterError(f"{where}: count of {name} unreadable")
        count = int(fields[1])
        values = fields[2:]
        if len(values) != count:
            raise ParameterError(f"{where}: {name} has {len(values)} values against its count {count}")
        expected = ENTRIES[name]
        if isinstance(expected, int) and count != expected:
            raise ParameterError(f"{where}: {name} needs {expected} values, not {count}")
        for index, text in enumerate(values):
            if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
                raise ParameterError(f"{where}: value {index} of {name} unreadable: {text}")
        array = np.array([float(text) for text in values])
        entries[name] = float(array[0]) if expected == 1 else array
        counts[name] = count

    missing = [name for name in ENTRIES if name not in entries]
    if missing:
        raise ParameterError(f"{path.name}: {', '.join(missing)} missing")
    for group in ("N", "M"):
        names = [name for name, expected in ENTRIES.items() if expected == group]
        lengths = {counts[name] for name in names}
        if len(lengths) != 1:
            raise ParameterError(f"{path.name}: {', '.join(names)} differ in length")
    if counts["line_rise"] < 2:
        raise ParameterError(f"{path.name}: line_rise needs two values")
    if np.any(np.diff(entries["rx_slew"]) <= 0):
        raise ParameterError(f"{path.name}: rx_slew must ascend")
    if not entries["dt"] > 0:
        raise ParameterError(f"{path.name}: dt must be positive")
    if np.any(entries["rx_pulse_dead"] < 0) or np.any(entries["rx_pulse_area"] < 0):
        raise ParameterError(f"{path.name}: rx_pulse_dead and rx_pulse_area must not be negative")
    return entries

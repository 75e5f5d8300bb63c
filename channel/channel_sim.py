"""ngspice runs of the interposer channel, shared by its tests and plots."""

import os
import subprocess
from pathlib import Path

import numpy as np

CHANNEL_MODEL = Path(__file__).resolve().parent / "interposer.sp"
SYSTEM_OHMS = 50.0
VDD = 1.2
MID_RAIL = 0.6
LINES = ("a", "v", "c")


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models and OSDI files cannot be found")
    return Path(root)


def write_spiceinit(folder):
    osdi_files = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi_files:
        raise SimulationError(f"no OSDI models under {pdk_root()}/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1"] + [f"osdi {path}" for path in osdi_files]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def diode_library():
    return f".lib {pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt"


# raw file reader

def read_raw(path):
    """Return the vectors of the first plot of an ngspice ASCII raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no output file {path.name}")
    lines = path.read_text(errors="replace").splitlines()

    header = {}
    row = 0
    while row < len(lines) and lines[row].strip() != "Variables:":
        key, _, value = lines[row].partition(":")
        header[key.strip()] = value.strip()
        row += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        complex_data = header["Flags"].split()[0] == "complex"
    except (KeyError, ValueError, IndexError):
        raise SimulationError(f"{path.name} has no valid raw header") from None
    if row == len(lines) or count < 1 or points < 1:
        raise SimulationError(f"{path.name} has no variables or no points")

    names = []
    for line in lines[row + 1:row + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise SimulationError(f"{path.name} has a garbled variable list")
        names.append(fields[1].lower())
    row += 1 + count
    if len(names) != count or row >= len(lines) or lines[row].strip() != "Values:":
        raise SimulationError(f"{path.name} has a garbled variable list")

    # Each point is its index followed by one value per variable, up to any further plot.
    tokens = []
    for line in lines[row + 1:]:
        if line.startswith("Title:"):
            break
        tokens += line.split()
    if len(tokens) != points * (count + 1):
        raise SimulationError(
            f"{path.name} holds {len(tokens)} fields, expected {points * (count + 1)} "
            f"for {points} points of {count} variables")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if any(table[k, 0] != str(k) for k in range(points)):
        raise SimulationError(f"{path.name} has out-of-order point indices")

    values = np.empty((points, count), dtype=complex if complex_data else float)
    try:
        for k in range(points):
            for j in range(count):
                field = table[k, j + 1]
                if complex_data:
                    real, imag = field.split(",")
                    values[k, j] = complex(float(real), float(imag))
                else:
                    values[k, j] = float(field)
    except ValueError:
        raise SimulationError(f"{path.name} has a non-numeric value at point {k}") from None
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path.name} holds NaN or infinite values")
    return {name: values[:, j] for j, name in enumerate(names)}


def run_deck(folder, name, netlist, analyses):
    """Run netlist with each (command, vectors) analysis and return their raw vectors in order."""
    folder = Path(folder)
    write_spiceinit(folder)
    control = [".control", "set filetype=ascii"]
    outputs = []
    for k, (command, vectors) in enumerate(analyses):
        output = folder / f"{name}_{k}.raw"
        output.unlink(missing_ok=True)
        outputs.append(output)
        control += [command, f"write {output.name} {' '.join(vectors)}"]
    control += [".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text(netlist.rstrip() + "\n" + "\n".join(control) + "\n")

    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=300)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish {deck.name} within 300 s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or log.splitlines())[-8:])
        raise SimulationError(f"ngspice failed on {deck.name} (exit {result.returncode}):\n{tail}")

    results = []
    for output, (_, vectors) in zip(outputs, analyses):
        data = read_raw(output)
        missing = [vector for vector in vectors if vector.lower() not in data]
        if missing:
            raise SimulationError(f"{output.name} lacks {', '.join(missing)}")
        results.append(data)
    return results


# benches

def channel_netlist(title, pads, source="dc 0 ac 1"):
    """Victim v driven through 50 ohm at its near end, every other end at 50 ohm.

    With pads every termination returns to the 0.6 V mid-rail, so the ESD diodes sit at the
    bias they have in the lane.
    """
    ports = "a_near v_near c_near a_far v_far c_far"
    lines = [f"* {title}"]
    if pads:
        lines += [diode_library(), ".temp 27", f".include {CHANNEL_MODEL}",
                  f"Vdd vdd 0 {VDD}", f"Vterm term 0 {MID_RAIL}",
                  f"Xchannel {ports} vdd 0 interposer3"]
    else:
        lines += [f".include {CHANNEL_MODEL}", "Vterm term 0 0",
                  f"Xchannel {ports} 0 interposer3_bare"]

    lines += [f"Vsource source term {source}", f"Rsource source v_near {SYSTEM_OHMS}",
              f"Rv_far v_far term {SYSTEM_OHMS}"]
    for line in ("a", "c"):
        for end in ("near", "far"):
            lines.append(f"R{line}_{end} {line}_{end} term {SYSTEM_OHMS}")
    return "\n".join(lines) + "\n"


def s21(folder, start, stop, points, pads=False):
    """Return frequencies and S21 of line v in the 50 ohm system."""
    netlist = channel_netlist("S21 of the victim line", pads, source="dc 0 ac 2")
    (data,) = run_deck(folder, "s21_pads" if pads else "s21_bare", netlist,
                       [(f"ac lin {points} {start} {stop}", ["v(v_far)"])])
    if len(data["frequency"]) != points:
        raise SimulationError(f"asked for {points} frequency points, ngspice gave {len(data['frequency'])}")
    return data["frequency"].real, data["v(v_far)"]


def capacitance_matrix(folder, frequency=1e6):
    """Maxwell capacitance matrix of the bare lines in the order a, v, c, from .ac currents.

    Each copy of the channel has one line driven at its near end and the other two held at
    ground, and the far ends float, since the lines are short at this frequency.
    """
    lines = ["* capacitance matrix of the bare lines", f".include {CHANNEL_MODEL}"]
    vectors = []
    for driven in LINES:
        for line in LINES:
            level = "dc 0 ac 1" if line == driven else "dc 0"
            lines.append(f"V{driven}_{line} {driven}_{line} 0 {level}")
            vectors.append(f"i(v{driven}_{line})")
        ports = " ".join(f"{driven}_{line}" for line in LINES)
        far_ends = " ".join(f"{driven}_{line}_far" for line in LINES)
        lines.append(f"Xchannel_{driven} {ports} {far_ends} 0 interposer3_bare")
    (data,) = run_deck(folder, "capacitance", "\n".join(lines) + "\n",
                       [(f"ac lin 1 {frequency} {frequency}", vectors)])

    omega = 2 * np.pi * frequency
    matrix = np.empty((3, 3))
    for j, driven in enumerate(LINES):
        for i, line in enumerate(LINES):
            matrix[i, j] = -data[f"i(v{driven}_{line})"][0].imag / omega
    return matrix


def pad_capacitance(folder, bias=MID_RAIL, frequency=10e6):
    """Small-signal capacitance of one pad with its ESD diodes at the given bias, at tt."""
    netlist = "\n".join([
        "* pad and ESD capacitance",
        diode_library(),
        ".temp 27",
        f".include {CHANNEL_MODEL}",
        f"Vdd vdd 0 {VDD}",
        f"Vpad pad 0 dc {bias} ac 1",
        "Xpad pad vdd 0 interposer_pad",
    ]) + "\n"
    (data,) = run_deck(folder, "pad", netlist,
                       [(f"ac lin 1 {frequency} {frequency}", ["i(vpad)"])])
    return -data["i(vpad)"][0].imag / (2 * np.pi * frequency)


# pulse response

def trapezoid(time, delay, width, edge):
    """Unit pulse of the given width at half amplitude, with linear edges."""
    corners = [delay, delay + edge, delay + width, delay + width + edge]
    return np.interp(time, corners, [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0)


def pulse_tran(folder, delay, width, edge, stop, step=1e-12):
    """Far-end voltage of line v for a pulse from the 50 ohm source, from .tran."""
    high = width - edge
    source = f"pulse(0 1 {delay} {edge} {edge} {high} 1)"
    netlist = channel_netlist("pulse response of the victim line", False, source=source)
    (data,) = run_deck(folder, "pulse_tran", netlist,
                       [(f"tran {step} {stop} 0 {step}", ["v(v_far)"])])
    return data["time"], data["v(v_far)"]


def pulse_from_s21(folder, delay, width, edge, window=10e-9, step=2.5e-12):
    """Far-end voltage of line v for the same pulse, by inverse FFT of the .ac transfer."""
    samples = int(round(window / step))
    frequency_step = 1.0 / window
    bins = samples // 2 + 1
    netlist = channel_netlist("transfer of the victim line", False)
    (data,) = run_deck(folder, "pulse_ac", netlist,
                       [(f"ac lin {bins} 0 {(bins - 1) * frequency_step}", ["v(v_far)"])])
    transfer = data["v(v_far)"]
    if len(transfer) != bins:
        raise SimulationError(f"expected {bins} frequency points, got {len(transfer)}")

    time = np.arange(samples) * step
    spectrum = np.fft.rfft(trapezoid(time, delay, width, edge))
    return time, np.fft.irfft(spectrum * transfer, n=samples)

"""Droop bench: VDDR of one byte's nine receivers in calibration, on a byte-wide falling edge and from idle to toggling."""

import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import receiver as measure  # noqa: E402
import spice_run  # noqa: E402
from measure import prbs7, read_wrdata  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

BENCH = os.path.dirname(os.path.abspath(__file__))
VREF = 0.6
UI = 0.5e-9
RAMP = 55e-12 / 0.6  # the driver's 20-80 % edge of 55 ps as a linear ramp

# Timeline (s). The run starts from the operating point in calibration, which gives VDDR with
# eight first stages at their crossing current. The strobe rises on whole nanoseconds and falls
# half-way, so a data edge on a half nanosecond falls with the strobe.
CAL_END = 3e-9
EDGE = 13.5e-9
TOGGLE = 23e-9
STOP = 48e-9  # the stop time written in droop.sp
EDGE_BEFORE = (10e-9, 13e-9)
EDGE_AFTER = (13.4e-9, 21e-9)
TOGGLE_BEFORE = (20e-9, 23e-9)
TOGGLE_AFTER = (22.9e-9, STOP)
MISSION_WINDOW = (38e-9, 48e-9)


def fail(message):
    print(f"droop bench: {message}", file=sys.stderr)
    sys.exit(1)


def pwl(name, node, points):
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"{name} {node} 0 pwl({text})"


def ramp_to(points, t, level):
    """Linear ramp centred on t from the last level to a new one."""
    points += [(t - RAMP / 2, points[-1][1]), (t + RAMP / 2, level)]


def pattern(vdd):
    # data: vref while calibrating, high when idle, all falling with the strobe, low, then PRBS7
    # on every bit in the same phase
    data = [(0.0, VREF)]
    ramp_to(data, CAL_END, vdd)
    ramp_to(data, EDGE, 0.0)
    level = 0.0
    for k, bit in enumerate(prbs7(int((STOP - TOGGLE) / UI) - 1)):
        if bit * vdd != level:
            level = bit * vdd
            ramp_to(data, TOGGLE + k * UI, level)

    strobe = [(0.0, 0.0)]
    t = 1e-9
    while t < STOP:
        ramp_to(strobe, t, vdd)
        ramp_to(strobe, t + 0.5e-9, 0.0)
        t += 1e-9

    calibrate = [(0.0, vdd)]
    ramp_to(calibrate, CAL_END - 0.5e-9, 0.0)
    return "\n".join(["* data, strobe and calibration control",
                      pwl("vdq", "dq", data), pwl("vstrobe", "strobe", strobe), pwl("vcal", "cal", calibrate)]) + "\n"


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            fail(f"{key} is not set")
    header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
    cells = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
    folder = os.environ["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])

    with open(os.path.join(folder, "corner.sp"), "w") as handle:
        handle.write(f"* corner and cells\n.include {header}\n.include {cells}\n")
    with open(os.path.join(folder, "droop_pattern.sp"), "w") as handle:
        handle.write(pattern(vdd))
    deck = os.path.join(folder, "droop.sp")
    shutil.copyfile(os.path.join(BENCH, "droop.sp"), deck)
    try:
        cpu = spice_run.run(deck, folder, outputs=["droop.txt"])
        waves = read_wrdata(os.path.join(folder, "droop.txt"), ["v(vddr)", "v(vref)"])
    except (spice_run.SimulationError, MeasureError) as error:
        fail(str(error))

    t = waves.time
    vddr = waves.vector("v(vddr)")
    try:
        calibration = float(vddr[0])
        mission = measure.window_mean(t, vddr, *MISSION_WINDOW)
        before_edge = measure.window_mean(t, vddr, *EDGE_BEFORE)
        before_toggle = measure.window_mean(t, vddr, *TOGGLE_BEFORE)
        edge = measure.peak_deviation(t, vddr, before_edge, *EDGE_AFTER)
        toggle = measure.peak_deviation(t, vddr, before_toggle, *TOGGLE_AFTER)
        vref_kick = measure.peak_deviation(t, waves.vector("v(vref)"), VREF, CAL_END, STOP)
    except ValueError as error:
        fail(str(error))

    figures = {
        "vddr_droop_mv": 1e3 * max(edge, toggle),
        "vddr_edge_mv": 1e3 * edge,
        "vddr_toggle_mv": 1e3 * toggle,
        "vddr_cal_v": calibration,
        "vddr_mission_v": mission,
        "vddr_cal_mission_mv": 1e3 * (calibration - mission),
        "vref_kick_mv": 1e3 * vref_kick,
        "cpu_s": cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

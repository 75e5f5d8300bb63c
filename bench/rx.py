"""Receiver bench: rx_vddr with nine rx_afe, threshold before and after trim, VDDR, DAC and input pole."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rx_measure as measure  # noqa: E402
import spice_run  # noqa: E402

RECEIVERS = 9
VREF = 0.6
LOAD = "40f"  # two sampler inputs of 10 fF and 20 fF of wire
PAD_CAP = "180f"  # pad metal and ESD
DRIVE = 100.0
PARK = 1e5
MAGNITUDE = 31
TAU_FREQUENCY = 1e9


def fail(message):
    print(f"rx bench: {message}", file=sys.stderr)
    sys.exit(1)


def supply(header):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    match = re.search(r"^\.param\s+vdd\s*=\s*([\d.]+)", open(header).read(), re.M)
    if not match:
        fail("no supply voltage in SIGNOFF_VDD or the header")
    return float(match.group(1))


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def netlist(header, cells, vdd):
    # The operating points start from gmin stepping at once, because a plain Newton start
    # never converges on this circuit and only costs iterations.
    lines = ["* rx bench", ".options noopiter", f".include {header}", f".include {cells}", ""]

    lines += ["* supplies and references",
              f"vdd vdd 0 {vdd}",
              f"vref vref 0 {VREF}",
              "iib vdd ibias 10u",
              f"ven en 0 {vdd}",
              "vcal cal 0 0",
              "vpark park 0 0",
              f"vpad padsrc 0 dc {VREF} ac 1",
              "xv vref ibias vddr nbias pbias en vdd 0 rx_vddr", ""]

    lines.append("* nine receivers on one VDDR, mid code")
    for i in range(1, RECEIVERS + 1):
        bits = code_bits(32)
        for bit in range(6):
            lines.append(f"vos{bit}_{i} os{bit}_{i} 0 {vdd * bits[bit]}")
        ports = " ".join(f"os{bit}_{i}" for bit in range(5, -1, -1))
        lines += [f"rdrv{i} padsrc pad{i} {DRIVE}",
                  f"cpad{i} pad{i} 0 {PAD_CAP}",
                  f"xa{i} pad{i} vref {'cal' if i <= 2 else 'park'} {ports} nbias pbias vddr rxp{i} rxn{i} vdd 0 rx_afe",
                  f"cp{i} rxp{i} 0 {LOAD}",
                  f"cn{i} rxn{i} 0 {LOAD}"]
    lines.append("")

    # The probe receiver sits on a forced VDDR at the pass device's ceiling, so its pad
    # threshold stands for VLT0 (the later stages move it by a few millivolts at most).
    lines += ["* VLT0 probe",
              f"vceil vceil 0 {vdd - 0.03}",
              "rprobe padsrc probe 100",
              "xp probe vref 0 vdd 0 0 0 0 0 nbias pbias vceil rxpp rxnp vdd 0 rx_afe",
              f"cpp rxpp 0 {LOAD}",
              f"cnp rxnp 0 {LOAD}", ""]
    return "\n".join(lines)


def set_code(i, code, vdd):
    bits = code_bits(code)
    return [f"alter vos{bit}_{i} dc = {vdd * bits[bit]}" for bit in range(6)]


def set_mode(cal, vdd, receivers=range(1, RECEIVERS + 1)):
    # In calibration the pad hangs on the cal switch, with only a weak pull to the bench source
    # to keep the operating point well posed.
    lines = []
    for i in receivers:
        lines.append(f"alter rdrv{i} = {PARK if cal else DRIVE}")
    for source, group in (("vcal", range(1, 3)), ("vpark", range(3, RECEIVERS + 1))):
        if set(group) & set(receivers):
            lines.append(f"alter {source} dc = {vdd if cal else 0}")
    return lines


def sweep(low, high, step, filename):
    lines = [f"dc vpad {low:.4f} {high:.4f} {step}"]
    lines += [f"let d{i} = v(rxp{i})-v(rxn{i})" for i in range(1, RECEIVERS + 1)]
    lines.append(f"wrdata {filename} " + " ".join(f"d{i}" for i in range(1, RECEIVERS + 1)))
    return lines


def search(vdd):
    # Pad tied to vref with the DQ driver off. The sign comes from the mid-code sweep, then
    # five magnitude bits are kept while the output still sits where it started.
    half = vdd / 2
    lines = ["* offset search"]
    for i in range(1, RECEIVERS + 1):
        lines += [f"meas dc sign_{i} when d{i}=0", f"if sign_{i} lt {VREF}", f"  alter vos5_{i} dc = {vdd}",
                  "else", f"  alter vos5_{i} dc = 0", "end"]
    lines += set_mode(True, vdd) + [f"alter vpad dc = {VREF}"]
    for bit in range(4, -1, -1):
        lines += [f"alter vos{bit}_{i} dc = {vdd}" for i in range(1, RECEIVERS + 1)]
        lines.append("op")
        if bit == 4:
            lines += ["let vddr_cal = v(vddr)", "let pg_cal = v(xv.pg)", "print vddr_cal pg_cal"]
        for i in range(1, RECEIVERS + 1):
            lines += [f"if ((v(rxp{i}) gt v(rxn{i})) ne (v(os5_{i}) gt {half}))", f"  alter vos{bit}_{i} dc = 0"]
            if bit:
                lines.append("end")
                continue
            code = " + ".join(f"{1 << b}*(v(os{b}_{i}) gt {half})" for b in range(6))
            lines += [f"  let trim_code_{i} = {code} - 1", "else", f"  let trim_code_{i} = {code}", "end",
                      f"print trim_code_{i}"]
    return lines


def control(vdd):
    lines = [".control"]

    lines += ["* threshold at mid code"] + set_mode(False, vdd)
    lines += sweep(VREF - 0.06, VREF + 0.06, 0.0005, "mid.dat")
    lines.append("meas dc th_tau when d1=0")

    lines += search(vdd)

    lines += ["* threshold after trim"] + set_mode(False, vdd)
    lines += sweep(VREF - 0.03, VREF + 0.03, 0.001, "trim.dat")

    # The probe shares this sweep, which reaches past the highest VLT0 of the corners. The
    # other receivers are parked on vref so that only three outputs switch.
    lines += ["* DAC end codes and VLT0"] + set_code(1, 32 + MAGNITUDE, vdd) + set_code(2, MAGNITUDE, vdd)
    lines += set_mode(True, vdd, range(3, RECEIVERS + 1))
    lines += [f"dc vpad {VREF - 0.2:.4f} 0.94 0.003", "let e1 = v(rxp1)-v(rxn1)", "let e2 = v(rxp2)-v(rxn2)",
              "let ep = v(rxpp)-v(rxnp)", "wrdata ends.dat e1 e2 ep"]

    lines += ["* input pole of receiver 1 at its mid-code threshold"] + set_code(1, 32, vdd)
    lines += ["let pad_tau = dc1.th_tau", "alter vpad dc = pad_tau", "alter rdrv1 = 1e-3",
              f"ac lin 1 {TAU_FREQUENCY} {TAU_FREQUENCY}",
              "let ratio_imag = imag(v(pad1)/v(xa1.gin))", "print ratio_imag"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def ngspice(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    try:
        spice_run.run(path, folder)
    except spice_run.SimulationError as error:
        fail(str(error))
    with open(os.path.splitext(path)[0] + ".log") as handle:
        return handle.read()


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(key):
            fail(f"{key} is not set")
    header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
    cells = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
    folder = os.environ["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)
    vdd = supply(header)

    output = ngspice(folder, "rx.sp", netlist(header, cells, vdd) + "\n" + control(vdd))
    try:
        state = measure.parse_values(output, ["vddr_cal", "pg_cal", "ratio_imag"])
        codes = measure.parse_values(output, [f"trim_code_{i}" for i in range(1, RECEIVERS + 1)])

        scale, mid = measure.read_columns(os.path.join(folder, "mid.dat"), RECEIVERS)
        untrimmed = [measure.crossing(scale, mid[:, k]) for k in range(RECEIVERS)]

        scale, trim = measure.read_columns(os.path.join(folder, "trim.dat"), RECEIVERS)
        trimmed = [measure.crossing(scale, trim[:, k]) for k in range(RECEIVERS)]

        scale, ends = measure.read_columns(os.path.join(folder, "ends.dat"), 3)
        up = measure.crossing(scale, ends[:, 0])
        down = measure.crossing(scale, ends[:, 1])
        lsb, span = measure.dac_figures(0.0, up - untrimmed[0], down - untrimmed[1], MAGNITUDE)
        vlt0 = measure.crossing(scale, ends[:, 2])

        tau = measure.input_tau(state["ratio_imag"], TAU_FREQUENCY)
        steps = [measure.signed_code(codes[f"trim_code_{i}"]) for i in range(1, RECEIVERS + 1)]
    except ValueError as error:
        fail(str(error))

    figures = {
        "threshold_error_mv": 1e3 * measure.worst_error(untrimmed, VREF),
        "trimmed_error_mv": 1e3 * measure.worst_error(trimmed, VREF),
        "vddr_v": state["vddr_cal"],
        "pass_gate_v": state["pg_cal"],
        "vlt0_v": vlt0,
        "vlt0_headroom_mv": 1e3 * (vlt0 - VREF),
        "ros_tau_ps": 1e12 * tau,
        "dac_lsb_mv": 1e3 * lsb,
        "dac_range_mv": 1e3 * span,
        "trim_steps_max": max(abs(step) for step in steps),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

"""ngspice runs for the project's command benches."""

import os
import resource
import subprocess
from pathlib import Path

OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that the sign-off tool hands a command bench through its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"not started by signoff: {missing.args[0]} is unset") from None
        except ValueError as garbled:
            raise SimulationError(f"corner setting unreadable: {garbled}") from None
        self.process = environ.get("SIGNOFF_PROCESS", "")
        self.seed = environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        self.folder.mkdir(parents=True, exist_ok=True)


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        model = kit / f"{name}.osdi"
        if not model.is_file():
            raise SimulationError(f"missing kit model {model}")
        lines.append(f"osdi {model}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, outputs=(), limit_s=3600):
    """Run one deck in batch mode; returns the CPU seconds that ngspice used.

    Any ngspice error, a non-zero exit or a missing output file fails the run.
    """
    folder = Path(folder)
    write_spiceinit(folder)
    deck = Path(deck)
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=limit_s)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck.name}: ngspice did not finish in {limit_s} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().lstrip().startswith(("error", "fatal")) or "simulation(s) aborted" in line
           or "failed!" in line.lower()
           or "timestep too small" in line.lower() or "no such vector" in line.lower()
           or "is not available or has zero length" in line]
    with open(log, "a") as handle:
        handle.write(f"\nngspice CPU time: {cpu:.2f} s\n")
    if result.returncode != 0 or bad:
        tail = "\n".join(bad[:5] or text.splitlines()[-10:])
        error = SimulationError(f"{deck.name} failed (exit {result.returncode}), see {log}:\n{tail}")
        error.cpu = cpu
        raise error
    for name in outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"{deck.name} wrote no {name}, see {log}")
    return cpu


def measures(log_text, names):
    """Values of .meas results printed as 'name = value' in an ngspice log."""
    found = {}
    for line in log_text.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0].lower() in names:
            try:
                found[parts[0].lower()] = float(parts[2])
            except ValueError:
                raise SimulationError(f"unreadable measure: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"measures missing from the log: {', '.join(missing)}")
    return found

"""Characterisation shared by the model and lane benches at one corner, cached under build/."""

import fcntl
import hashlib
import math
import os
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HASHED_FOLDERS = ("bench", "spice", "channel", "model")
CORNER_SETTINGS = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED")
PARAMETERS = "model_params.txt"
FIGURES = "figures.txt"
RECORD = "record.txt"


class CacheError(RuntimeError):
    pass


@dataclass
class Characterised:
    parameters: Path
    cpu_s: float
    reused: bool
    figures: list


def hashed_files(root):
    """Every file under the hashed folders, by path from the root.

    Python's byte-code folders are left out, because the first run writes them and would
    change the key under the second.
    """
    files = []
    for folder in HASHED_FOLDERS:
        base = Path(root) / folder
        if not base.is_dir():
            raise CacheError(f"missing {base}")
        for path in sorted(base.rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts and path.suffix != ".pyc":
                files.append(path)
    return files


def spice_text(path):
    """A SPICE file without its whole-line comments.

    The sign-off tool names the bench in the netlist's first line, which would otherwise give the
    model and lane benches different keys for the same cells.
    """
    lines = Path(path).read_bytes().splitlines(keepends=True)
    return b"".join(line for line in lines if not line.lstrip().startswith(b"*"))


def cache_key(header, netlist, root=ROOT, environ=os.environ):
    """SHA-256 of everything the characterisation reads.

    A fault's copy of the project patches files under spice/ (or another hashed folder), so it
    gets a key of its own and never takes a clean run's entry.
    """
    digest = hashlib.sha256()

    def add(label, data):
        digest.update(label.encode() + b"\0" + str(len(data)).encode() + b"\0" + data)

    for label, path in (("header", header), ("netlist", netlist)):
        path = Path(path)
        if not path.is_file():
            raise CacheError(f"missing {path}")
        add(label, spice_text(path))
    for path in hashed_files(root):
        add(path.relative_to(root).as_posix(), path.read_bytes())
    for name in CORNER_SETTINGS:
        add(name, environ.get(name, "").encode())
    return digest.hexdigest()


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def write_record(folder, cpu_s):
    lines = [f"char_cpu_s = {cpu_s!r}",
             f"parameters_sha256 = {file_digest(folder / PARAMETERS)}",
             f"figures_sha256 = {file_digest(folder / FIGURES)}"]
    (folder / RECORD).write_text("\n".join(lines) + "\n")


def read_entry(folder, check_parameters):
    """The CPU seconds and figures of a whole, unchanged entry; None for anything else."""
    try:
        record = {}
        for line in (folder / RECORD).read_text().splitlines():
            name, equals, value = line.partition(" = ")
            if not equals or name in record:
                return None
            record[name] = value.strip()
        if set(record) != {"char_cpu_s", "parameters_sha256", "figures_sha256"}:
            return None
        cpu_s = float(record["char_cpu_s"])
        if not math.isfinite(cpu_s) or cpu_s < 0:
            return None
        if file_digest(folder / PARAMETERS) != record["parameters_sha256"]:
            return None
        if file_digest(folder / FIGURES) != record["figures_sha256"]:
            return None
        check_parameters(folder / PARAMETERS)
        figures = (folder / FIGURES).read_text().splitlines()
    except (OSError, ValueError, UnicodeDecodeError):
        return None
    return cpu_s, figures


def discard(path):
    """Move an entry aside before removing it, so no reader finds it half deleted."""
    if path.exists():
        aside = Path(tempfile.mkdtemp(dir=path.parent, prefix=".discard."))
        os.rename(path, aside / "entry")
        shutil.rmtree(aside)


def characterise_once(key, folder, characterise, check_parameters, cpu, root=ROOT, report=print):
    """The characterisation of one key, from the cache or computed and stored.

    characterise(folder) runs it and returns (parameter file, printed figure lines).
    check_parameters(path) raises ValueError on an unusable parameter file. cpu() gives this
    process's CPU seconds with its children's. A bench that finds another characterising the
    same key waits on the lock and then takes its entry.
    """
    cache = Path(root) / "build" / "characterisation"
    cache.mkdir(parents=True, exist_ok=True)
    entry = cache / key
    target = Path(folder) / PARAMETERS

    with open(cache / f"{key}.lock", "a+") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)

        found = read_entry(entry, check_parameters) if entry.is_dir() else None
        if found is not None:
            cpu_s, figures = found
            if target.resolve() != (entry / PARAMETERS).resolve():
                shutil.copyfile(entry / PARAMETERS, target)
            for line in figures:
                report(line)
            return Characterised(parameters=target, cpu_s=cpu_s, reused=True, figures=figures)
        if entry.exists():
            print(f"characterisation cache: entry {key[:12]} unreadable, characterising again",
                  file=sys.stderr)
            discard(entry)

        before = cpu()
        parameters, figures = characterise(folder)
        cpu_s = cpu() - before
        check_parameters(parameters)

        staging = Path(tempfile.mkdtemp(dir=cache, prefix=f".{key[:12]}."))
        try:
            shutil.copyfile(parameters, staging / PARAMETERS)
            (staging / FIGURES).write_text("".join(f"{line}\n" for line in figures))
            write_record(staging, cpu_s)
            os.rename(staging, entry)
        except OSError:
            shutil.rmtree(staging, ignore_errors=True)
            raise
        if Path(parameters).resolve() != target.resolve():
            shutil.copyfile(parameters, target)
        return Characterised(parameters=target, cpu_s=cpu_s, reused=False, figures=list(figures))

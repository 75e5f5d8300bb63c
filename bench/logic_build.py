#!/usr/bin/env python3
"""Verilator build of the logic bench, made once by `make logic-build` and shared by every bench."""

import hashlib
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = Path("build") / "logic-build"
BINARY = "byte_bench"
STAMP = "byte_bench.sources"
MODEL_SOURCES = ("model/byte_model.sv", "verif/byte_bench.sv")

# Loops stay loops, since unrolling the model's transmitter costs most of the build.
OPTIONS = ("--binary", "--timing", "--assert", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "--timescale", "1ps/1fs", "--top-module", "byte_bench",
           "--unroll-count", "4", "--unroll-stmts", "30", "-j", "1",
           "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1")


class BuildError(Exception):
    pass


def sources(root=ROOT):
    """Source files of the build, relative to the project's root, in compile order."""
    root = Path(root)
    listing = root / "rtl" / "files.f"
    if not listing.is_file():
        raise BuildError(f"missing {listing}")
    names = [line.strip() for line in listing.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("//")]
    names += MODEL_SOURCES
    for name in names:
        if not (root / name).is_file():
            raise BuildError(f"missing source {name}")
    return names


def tool_version():
    try:
        result = subprocess.run(["verilator", "--version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise BuildError("verilator is not on PATH") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise BuildError("verilator --version failed")
    return result.stdout.strip()


def digest(root=ROOT, version=None):
    """Hash of the tool version, the options and every source's name and contents."""
    root = Path(root)
    version = tool_version() if version is None else version
    hasher = hashlib.sha256()
    hasher.update(version.encode() + b"\0" + " ".join(OPTIONS).encode() + b"\0")
    for name in sources(root):
        hasher.update(name.encode() + b"\0" + (root / name).read_bytes() + b"\0")
    return hasher.hexdigest()


def build(root=ROOT):
    """Rebuilds the binary from scratch and writes its stamp; returns the binary."""
    root = Path(root)
    folder = root / FOLDER
    objects = folder / "obj"
    binary = folder / BINARY
    stamp = folder / STAMP
    # No stamp while building, so a build that fails leaves a binary that the benches refuse
    stamp.unlink(missing_ok=True)
    binary.unlink(missing_ok=True)
    shutil.rmtree(objects, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    names = sources(root)
    stamp_text = digest(root)
    command = ["verilator", *OPTIONS, "-Mdir", str(FOLDER / "obj"), "-o", BINARY, *names]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if result.returncode != 0 or not (objects / BINARY).is_file():
        raise BuildError("Verilator build failed:\n" + result.stdout[-3000:] + result.stderr[-3000:])

    # The objects are 150 MB and every build starts from scratch, so only the binary is kept.
    shutil.move(objects / BINARY, binary)
    shutil.rmtree(objects)
    stamp.write_text(stamp_text + "\n")
    return binary


def built_binary(root=ROOT, version=None):
    """The binary, when its stamp matches the sources; never builds."""
    root = Path(root)
    binary = root / FOLDER / BINARY
    stamp = root / FOLDER / STAMP
    if not binary.is_file() or not stamp.is_file():
        raise BuildError(f"{FOLDER / BINARY} is missing: run make logic-build")
    if stamp.read_text().strip() != digest(root, version):
        raise BuildError(f"{FOLDER / BINARY} is older than its sources: run make logic-build")
    return binary


def main():
    try:
        binary = built_binary()
        print(f"logic build: {binary.relative_to(ROOT)} matches its sources")
    except BuildError:
        binary = build()
        print(f"logic build: built {binary.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except BuildError as error:
        print(f"logic build failed: {error}", file=sys.stderr)
        sys.exit(1)

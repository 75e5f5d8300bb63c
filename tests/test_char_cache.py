import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import char_cache  # noqa: E402
from model.params import ParameterError, read_parameters  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
GOOD = CASES / "char_params_good.txt"
SETTINGS = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
            "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": ""}


def project(root):
    for folder in char_cache.HASHED_FOLDERS:
        (root / folder).mkdir(parents=True)
        (root / folder / "block.txt").write_text(f"{folder}\n")
    (root / "header.spice").write_text(".param vdd=1.2\n")
    (root / "cells.spice").write_text(".subckt a x\n.ends a\n")
    return root


def key(root, settings=SETTINGS):
    return char_cache.cache_key(root / "header.spice", root / "cells.spice", root, settings)


def check(path):
    try:
        read_parameters(path)
    except ParameterError as error:
        raise ValueError(str(error)) from None


class Bench:
    """A characterisation that writes the good parameter file and counts its runs."""

    def __init__(self, root, parameters=GOOD):
        self.root = root
        self.parameters = parameters
        self.runs = 0
        self.clock = 0.0
        self.folder = root / "run"
        self.folder.mkdir(exist_ok=True)

    def cpu(self):
        return self.clock

    def characterise(self, folder):
        self.runs += 1
        self.clock += 250.0
        target = Path(folder) / "model_params.txt"
        shutil.copyfile(self.parameters, target)
        return target, ["tx_latency_ps = 5123", "char_parts_cpu_s = 248"]

    def once(self, lines=None):
        report = (lambda line: None) if lines is None else lines.append
        return char_cache.characterise_once(key(self.root), self.folder, self.characterise, check,
                                            self.cpu, root=self.root, report=report)


def test_same_inputs_give_the_same_key(tmp_path):
    root = project(tmp_path)
    assert key(root) == key(root)
    assert len(key(root)) == 64


@pytest.mark.parametrize("change", ["spice", "bench", "channel", "model", "header", "netlist",
                                    "new file", "temperature", "supply", "seed"])
def test_a_changed_input_changes_the_key(tmp_path, change):
    root = project(tmp_path)
    before = key(root)
    settings = dict(SETTINGS)
    if change in char_cache.HASHED_FOLDERS:
        (root / change / "block.txt").write_text(f"{change} patched\n")
    elif change == "header":
        (root / "header.spice").write_text(".param vdd=1.14\n")
    elif change == "netlist":
        (root / "cells.spice").write_text(".subckt a y\n.ends a\n")
    elif change == "new file":
        (root / "spice" / "nested").mkdir()
        (root / "spice" / "nested" / "extra.sp").write_text("* extra\n")
    elif change == "temperature":
        settings["SIGNOFF_TEMP"] = "125"
    elif change == "supply":
        settings["SIGNOFF_VDD"] = "1.14"
    else:
        settings["SIGNOFF_SEED"] = "7"
    assert key(root, settings) != before


def test_byte_code_leaves_the_key_alone(tmp_path):
    root = project(tmp_path)
    before = key(root)
    (root / "bench" / "__pycache__").mkdir()
    (root / "bench" / "__pycache__" / "lane.cpython-311.pyc").write_bytes(b"\x00\x01")
    assert key(root) == before


def test_a_missing_header_fails(tmp_path):
    root = project(tmp_path)
    (root / "header.spice").unlink()
    with pytest.raises(char_cache.CacheError):
        key(root)


def test_a_second_call_reuses_the_entry(tmp_path):
    bench = Bench(project(tmp_path))
    first = bench.once()
    assert (first.reused, first.cpu_s, bench.runs) == (False, 250.0, 1)

    (bench.folder / "model_params.txt").unlink()
    printed = []
    second = bench.once(printed)
    assert (second.reused, second.cpu_s, bench.runs) == (True, 250.0, 1)
    assert printed == ["tx_latency_ps = 5123", "char_parts_cpu_s = 248"]
    assert (bench.folder / "model_params.txt").read_bytes() == GOOD.read_bytes()


@pytest.mark.parametrize("damage", ["parameters garbled", "parameters missing", "record missing",
                                    "record garbled", "cpu negative", "figures changed",
                                    "entry is a file"])
def test_a_damaged_entry_is_characterised_again(tmp_path, damage):
    bench = Bench(project(tmp_path))
    bench.once()
    entry = tmp_path / "build" / "characterisation" / key(tmp_path)
    record = entry / char_cache.RECORD
    if damage == "parameters garbled":
        text = (entry / "model_params.txt").read_text()
        (entry / "model_params.txt").write_text(text.replace("e-", "x-", 1))
    elif damage == "parameters missing":
        (entry / "model_params.txt").unlink()
    elif damage == "record missing":
        record.unlink()
    elif damage == "record garbled":
        record.write_text(record.read_text()[:20])
    elif damage == "cpu negative":
        record.write_text(record.read_text().replace("char_cpu_s = 250.0", "char_cpu_s = -250.0"))
    elif damage == "figures changed":
        (entry / char_cache.FIGURES).write_text("tx_latency_ps = 1\n")
    else:
        shutil.rmtree(entry)
        entry.write_text("not an entry\n")

    again = bench.once()
    assert (again.reused, again.cpu_s, bench.runs) == (False, 250.0, 2)
    assert bench.once().reused


def test_a_garbled_entry_with_a_matching_record_is_characterised_again(tmp_path):
    bench = Bench(project(tmp_path))
    bench.once()
    entry = tmp_path / "build" / "characterisation" / key(tmp_path)
    shutil.copyfile(CASES / "char_params_garbled.txt", entry / "model_params.txt")
    char_cache.write_record(entry, 250.0)
    assert not bench.once().reused
    assert bench.runs == 2


def test_an_unusable_characterisation_is_not_stored(tmp_path):
    bench = Bench(project(tmp_path), parameters=CASES / "char_params_missing.txt")
    with pytest.raises(ValueError):
        bench.once()
    entries = [path for path in (tmp_path / "build" / "characterisation").iterdir()
               if not path.name.endswith(".lock")]
    assert entries == []


def test_netlist_comments_leave_the_key_alone(tmp_path):
    root = project(tmp_path)
    before = key(root)
    (root / "cells.spice").write_text("* The cells of bench model\n.subckt a x\n  * inner note\n.ends a\n")
    assert key(root) == before
    (root / "cells.spice").write_text("* The cells of bench model\n.subckt a x y\n.ends a\n")
    assert key(root) != before

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Targets that simulate through signoff/dq_slice.toml or bench/crossed_corners.toml, which name the
# drawn blocks' extraction
BENCH_TARGETS = ("lane", "model", "rx", "rx-mismatch", "droop", "loop", "cal-buffer", "rx-chain", "dly", "cal", "code-sweep", "logic",
                 "reset", "flow", "crossed", "lane-reference")


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    """The project's files as a fresh clone has them, with no build folder."""
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout.split()
    tree = tmp_path_factory.mktemp("clean")
    for name in listed:
        source = ROOT / name
        if source.is_file():
            (tree / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, tree / name)
    assert not (tree / "build").exists()
    return tree


def planned(tree, target):
    result = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def first(lines, pattern):
    found = [index for index, line in enumerate(lines) if pattern in line]
    assert found, f"no line with {pattern!r}"
    return found[0]


@pytest.mark.parametrize("target", BENCH_TARGETS)
def test_bench_target_builds_the_drawn_blocks_first(clean_tree, target):
    lines = planned(clean_tree, target)
    drawn = first(lines, "klayout -zz -r layout/rx_layout.py")
    extracted = first(lines, "signoff extract layout/extract.toml")
    reduced = first(lines, "layout/reduce_extracted.py")
    simulated = min(index for index, line in enumerate(lines)
                    if "signoff/dq_slice.toml" in line or "bench/crossed_corners.toml" in line)
    assert drawn < extracted < reduced < simulated


def test_a_target_without_the_extraction_is_caught(clean_tree):
    # drift runs the schematic through its own configuration, so it draws nothing
    lines = planned(clean_tree, "drift")
    assert not any("layout/rx_layout.py" in line for line in lines)
    with pytest.raises(AssertionError):
        first(lines, "signoff extract")

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import logic_build  # noqa: E402
from logic_build import BuildError  # noqa: E402

VERSION = "Verilator 5.046"


@pytest.fixture
def project(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "model").mkdir()
    (tmp_path / "verif").mkdir()
    (tmp_path / "rtl" / "files.f").write_text("rtl/a.sv\n\nrtl/b.sv\n")
    for name in ("rtl/a.sv", "rtl/b.sv", "model/byte_model.sv", "verif/byte_bench.sv"):
        (tmp_path / name).write_text(f"// {name}\n")
    folder = tmp_path / logic_build.FOLDER
    folder.mkdir(parents=True)
    (folder / logic_build.BINARY).write_text("binary")
    (folder / logic_build.STAMP).write_text(logic_build.digest(tmp_path, VERSION) + "\n")
    return tmp_path


def test_sources_in_compile_order(project):
    assert logic_build.sources(project) == ["rtl/a.sv", "rtl/b.sv", "model/byte_model.sv",
                                            "verif/byte_bench.sv"]


def test_fresh_build_is_used(project):
    assert logic_build.built_binary(project, VERSION) == project / logic_build.FOLDER / "byte_bench"


@pytest.mark.parametrize("source", ["rtl/b.sv", "model/byte_model.sv", "verif/byte_bench.sv"])
def test_changed_source_is_refused(project, source):
    with open(project / source, "a") as handle:
        handle.write("// one more line\n")
    with pytest.raises(BuildError, match="older than its sources"):
        logic_build.built_binary(project, VERSION)


def test_other_tool_version_is_refused(project):
    with pytest.raises(BuildError, match="older than its sources"):
        logic_build.built_binary(project, "Verilator 5.048")


@pytest.mark.parametrize("name", [logic_build.BINARY, logic_build.STAMP])
def test_missing_binary_or_stamp_is_refused(project, name):
    (project / logic_build.FOLDER / name).unlink()
    with pytest.raises(BuildError, match="missing: run make logic-build"):
        logic_build.built_binary(project, VERSION)


def test_garbled_stamp_is_refused(project):
    (project / logic_build.FOLDER / logic_build.STAMP).write_text("0123abc\n")
    with pytest.raises(BuildError, match="older than its sources"):
        logic_build.built_binary(project, VERSION)


def test_missing_source_fails(project):
    (project / "rtl" / "b.sv").unlink()
    with pytest.raises(BuildError, match="missing source rtl/b.sv"):
        logic_build.built_binary(project, VERSION)


def test_project_build_matches_its_sources():
    logic_build.built_binary()

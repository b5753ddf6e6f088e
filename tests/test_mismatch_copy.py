import shutil
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "mismatch_copy.tcl"


@pytest.fixture
def project(tmp_path):
    (tmp_path / "scripts").mkdir()
    shutil.copy(SCRIPT, tmp_path / "scripts")
    (tmp_path / "cells").mkdir()
    for cell in ("hv_a1", "hv_diodes"):
        (tmp_path / "cells" / f"{cell}.spice").write_text(f".subckt {cell} A B\nxm A B sky130_fd_pr__res_high_po w=1 l=1\n.ends\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "dut.inc").write_text(".include ../cells/hv_a1.spice\n.include ../cells/hv_diodes.spice\n.param code=4\n")
    (tmp_path / "build" / "gds").mkdir(parents=True)
    return tmp_path


def copy(project, folder, *cells):
    return subprocess.run(["tclsh", str(project / "scripts" / "mismatch_copy.tcl"), str(folder), *cells],
                          capture_output=True, text=True)


def test_switches_off_the_named_cell_alone(project):
    folder = project / "build" / "split" / "diodes"
    assert copy(project, folder, "hv_a1").returncode == 0
    assert (folder / "cells" / "hv_a1.spice").read_text().splitlines()[:2] == [".subckt hv_a1 A B", ".param MC_MM_SWITCH=0"]
    assert (folder / "cells" / "hv_diodes.spice").read_text() == (project / "cells" / "hv_diodes.spice").read_text()
    assert (project / "cells" / "hv_a1.spice").read_text().count("MC_MM_SWITCH") == 0
    assert (folder / "benches" / "dut.inc").read_text() == ".include ../cells/hv_diodes.spice\n.param code=4\n"
    assert not (folder / "build").exists()


def test_whole_copy_is_unchanged(project):
    folder = project / "build" / "split" / "whole"
    assert copy(project, folder).returncode == 0
    for path in ("cells/hv_a1.spice", "cells/hv_diodes.spice", "benches/dut.inc"):
        assert (folder / path).read_text() == (project / path).read_text()


def test_unknown_cell_fails(project):
    assert copy(project, project / "build" / "split" / "x", "hv_a9").returncode != 0


def test_folder_outside_build_is_refused(project):
    assert copy(project, project / "elsewhere", "hv_a1").returncode != 0
    assert copy(project, project / "build").returncode != 0
    assert (project / "build" / "gds").exists()

import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from pulsetread import blockcount
from pulsetread.blockcount import CountError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block_count"
ODB = ROOT / "build" / "block" / "6_final.odb"
RTL = ROOT / "block" / "clock_fabric" / "clock_fabric.v"
LEF = ROOT / "build" / "lef" / "pt_ck12.lef"
PHYSICAL = {"pt_ck12__tap_1", "pt_ck12__fill_1"}

WRITE_TCL = """\
read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef {lef}
read_verilog {netlist}
link_design small
write_db {odb}
"""


def need_flow(what: str):
    if shutil.which("openroad") is None or not os.environ.get("FLOW_HOME"):
        pytest.fail(f"openroad on PATH and FLOW_HOME are needed to {what}")


def write_db(netlist: Path, tmp_path: Path) -> Path:
    odb = tmp_path / f"{netlist.stem}.odb"
    script = tmp_path / f"{netlist.stem}.tcl"
    script.write_text(WRITE_TCL.format(lef=LEF, netlist=netlist, odb=odb))
    p = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)],
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 0 and odb.is_file(), p.stdout + p.stderr
    return odb


def test_final_database_holds_every_rtl_instance():
    rtl = blockcount.rtl_instances(RTL)
    placed = blockcount.odb_masters(ODB)
    physical = blockcount.physical_cells()
    assert blockcount.compare(rtl, placed, physical) == []


def test_block_without_dont_touch_loses_its_buffers(tmp_path):
    need_flow("run the floorplan")
    project = tmp_path / "project"
    (project / "block").mkdir(parents=True)
    shutil.copytree(ROOT / "block" / "clock_fabric", project / "block" / "clock_fabric")
    for shared in ("platform", "build"):
        (project / shared).symlink_to(ROOT / shared)
    patch = ROOT / "tests" / "faults" / "block_no_dont_touch.patch"
    p = subprocess.run(["git", "apply", str(patch)], cwd=project, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert "PRE_FLOORPLAN_TCL" not in (project / "block" / "clock_fabric" / "config.mk").read_text()

    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    work = tmp_path / "work"
    p = subprocess.run(["make", "-f", f"{env['FLOW_HOME']}/Makefile",
                        f"DESIGN_CONFIG={project}/block/clock_fabric/config.mk", f"WORK_HOME={work}",
                        "floorplan"], capture_output=True, text=True, env=env, timeout=600)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    odb = work / "results" / "pt_ck12" / "clock_fabric" / "base" / "2_floorplan.odb"
    problems = blockcount.compare(blockcount.rtl_instances(RTL), blockcount.odb_masters(odb),
                                  blockcount.physical_cells())
    assert any(line.startswith("pt_ck12__clkbuf_2: 0 in the database") for line in problems), problems


def test_rtl_instances_ignore_comments():
    rtl = blockcount.rtl_instances(CASES / "rtl.v")
    assert rtl == Counter({"pt_ck12__clkinv_1": 1, "pt_ck12__clkbuf_2": 1, "pt_ck12__clkbuf_4": 1})


@pytest.mark.parametrize("case, problem", [
    ("same", None),
    ("one_fewer", "pt_ck12__clkbuf_4: 0 in the database, 1 in the RTL"),
    ("one_more", "pt_ck12__clkbuf_2: 2 in the database, 1 in the RTL"),
])
def test_counts_from_written_databases(tmp_path, case, problem):
    need_flow("write the case databases")
    odb = write_db(CASES / f"{case}.v", tmp_path)
    problems = blockcount.compare(blockcount.rtl_instances(CASES / "rtl.v"), blockcount.odb_masters(odb), PHYSICAL)
    assert problems == ([] if problem is None else [problem])


def test_unequal_counts_fail_in_both_orders():
    rtl = Counter({"pt_ck12__clkbuf_2": 2})
    assert blockcount.compare(rtl, Counter({"pt_ck12__clkbuf_2": 1}), PHYSICAL)
    assert blockcount.compare(Counter({"pt_ck12__clkbuf_2": 1}), Counter({"pt_ck12__clkbuf_2": 2}), PHYSICAL)
    assert blockcount.compare(rtl, Counter({"pt_ck12__clkbuf_2": 2, "pt_ck12__fill_1": 9}), PHYSICAL) == []


def test_physical_cell_named_in_rtl_is_counted():
    rtl = Counter({"pt_ck12__fill_1": 1})
    assert blockcount.compare(rtl, Counter({"pt_ck12__fill_1": 2}), PHYSICAL)


def test_missing_database_fails(tmp_path):
    with pytest.raises(CountError, match="no such database"):
        blockcount.odb_masters(tmp_path / "none.odb")


def test_garbled_database_fails(tmp_path):
    bad = tmp_path / "garbled.odb"
    bad.write_text("not a database\n")
    with pytest.raises(CountError, match="garbled.odb"):
        blockcount.odb_masters(bad)


def test_rtl_without_instances_fails(tmp_path):
    empty = tmp_path / "empty.v"
    empty.write_text("module empty (); endmodule\n")
    with pytest.raises(CountError, match="no pt_ck12__ instance"):
        blockcount.rtl_instances(empty)


def test_physical_cells_are_the_tap_and_fills():
    assert {"pt_ck12__tap_1", "pt_ck12__fill_1"} <= blockcount.physical_cells()
    assert "pt_ck12__clkbuf_2" not in blockcount.physical_cells()

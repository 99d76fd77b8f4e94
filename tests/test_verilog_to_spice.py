import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests") / "cases" / "routed"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
CELLS = KIT / "spice" / "sky130_fd_sc_hd.spice"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

GARBLED = {
    "garbled_escape.v": "expected ')'",
    "garbled_semicolon.v": "expected ';'",
    "garbled_collision.v": "would both become a_b",
    "garbled_bus.v": "buses are not supported",
    "garbled_undeclared.v": "_01_",
    "garbled_truncated.v": "ends inside a statement",
}


def convert(netlist, out, ports="clk,pd,ready"):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    assert CELLS.is_file() and LIBERTY.is_file(), f"the kit's cells are missing under {KIT}"
    command = ["tclsh", "tools/verilog_to_spice.tcl", str(netlist), str(CELLS), str(LIBERTY), str(out), ports]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_routed_netlist(tmp_path):
    out = tmp_path / "routed.spice"
    result = convert(CASES / "routed.v", out)
    assert result.returncode == 0, result.stderr
    assert "2 physical-only cells left out" in result.stdout
    assert out.read_text() == (ROOT / CASES / "routed.spice").read_text()


def test_port_order_must_name_every_port(tmp_path):
    result = convert(CASES / "routed.v", tmp_path / "out.spice", ports="clk,pd")
    assert result.returncode != 0
    assert "not" in result.stderr


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_netlist_fails(tmp_path, name):
    out = tmp_path / "out.spice"
    result = convert(CASES / name, out)
    assert result.returncode != 0
    assert GARBLED[name] in result.stderr
    assert not out.exists()

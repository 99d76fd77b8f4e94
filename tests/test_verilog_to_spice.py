import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests") / "cases" / "routed"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
CELLS = KIT / "spice" / "sky130_fd_sc_hd.spice"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

# each slip is an edit of the good case, made in the test: (old, new) pairs that must each match once
GARBLED = {
    "escape": ([(".Q(\\state[0] ),", ".Q(\\state[0]),")], "expected ')'"),
    "semicolon": ([(".X(clknet_0_gated_clk));", ".X(clknet_0_gated_clk))")], "expected ';'"),
    "collision": ([(" wire tie;\n", " wire tie;\n wire a_b;\n"), (".X(net1));", ".X(a_b));")], "would both become a_b"),
    "bus": ([("(.A(\\state[0] ),\n    .X(\\a.b ));", "(.A(state[0]),\n    .X(\\a.b ));")], "buses are not supported"),
    "undeclared": ([(".Y(_00_));", ".Y(_01_));")], "_01_"),
    "truncated": ([(" sky130_fd_sc_hd__decap_3 PHY_0 ();\n assign ready = net1;\nendmodule\n", " sky130_fd_sc_")], "ends inside a statement"),
}


def garbled(name, folder):
    text = (ROOT / CASES / "routed.v").read_text()
    for old, new in GARBLED[name][0]:
        assert text.count(old) == 1, f"the {name} slip does not match the good case once: {old!r}"
        text = text.replace(old, new)
    path = folder / f"garbled_{name}.v"
    path.write_text(text)
    return path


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
    result = convert(garbled(name, tmp_path), out)
    assert result.returncode != 0
    assert GARBLED[name][1] in result.stderr
    assert not out.exists()

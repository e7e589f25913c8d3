"""Tests of frost_balun.logic_spice on a hand-written netlist of three kit cells."""

import os
from pathlib import Path

import pytest

from frost_balun import logic_spice

CASES = Path(__file__).resolve().parent / "cases" / "logic_spice"
CELLS = CASES / "cells.spice"
PAIR = (CASES / "pair.v").read_text()
PORTS = ["dvdd", "dvss", "clk", "rst_n", "d1", "d0", "q0", "q1"]
EXPECTED = [
    ".subckt pair dvdd dvss clk rst_n d1 d0 q0 q1",
    "Xclock_gate clk d1 dvss dvss dvdd dvdd gclk sky130_fd_sc_hd__dlclkp_1",
    "X_1_ gclk d0 rst_n dvss dvss dvdd dvdd q1 sky130_fd_sc_hd__dfrtp_1",
    "Xdrivers_0__out_driver q1 dvss dvss dvdd dvdd q0 sky130_fd_sc_hd__inv_2",
    ".ends pair",
]


def convert(text, cells=CELLS):
    return logic_spice.convert(logic_spice.parse_netlist(text), logic_spice.read_subckts(cells), ports=PORTS)


def test_known_netlist():
    # ports by name in each cell's .subckt order, supplies added, nets joined by assign named by their port
    assert convert(PAIR) == EXPECTED


def test_kit_order():
    # the kit's own .subckt lines give the same instances
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    kit = Path(os.environ["PDK_ROOT"]) / logic_spice.CELLS
    subckts = logic_spice.read_subckts(kit)
    assert subckts["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert subckts["sky130_fd_sc_hd__dlclkp_1"] == ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]
    assert convert(PAIR, kit) == EXPECTED


def test_continuation_line():
    subckts = logic_spice.read_subckts(CELLS)
    assert subckts["sky130_fd_sc_hd__sdfbbn_1"][-3:] == ["VPWR", "Q", "Q_N"]


@pytest.mark.parametrize("change, message", [
    (("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_9"), "cell sky130_fd_sc_hd__inv_9"),
    ((".RESET_B(rst_n)", ".RESET(rst_n)"), "pin RESET of _1_ is not a port"),
    (("    .RESET_B(rst_n)\n", ""), "port RESET_B of sky130_fd_sc_hd__dfrtp_1 is not connected"),
    ((".D(d[0])", ".D(1'h0)"), "constant 1'h0"),
    ((".D(d[0])", ".D()"), "pin D of _1_"),
    ((".A(state[0])", ".A(spare)"), "spare is used in the netlist but not declared"),
    ((".A(state[0])", ".A(state[2])"), "state[2] is outside its declared range"),
    ((".Y(_0_)", ".Y(_0_),\n    .VPWR(clk)"), "pin VPWR of drivers[0].out_driver is a supply"),
    (("assign q[0] = _0_;", "assign q[0] = d[0];"), "ports d0, q0 are joined"),
    (("endmodule", "always @(posedge clk) ;\nendmodule"), "'always' in the netlist"),
])
def test_refused(change, message):
    old, new = change
    assert old in PAIR
    with pytest.raises(SystemExit) as error:
        convert(PAIR.replace(old, new))
    assert message in str(error.value)


def test_ports_checked():
    # the module's ports must be the subcircuit's
    with pytest.raises(SystemExit) as error:
        logic_spice.convert(logic_spice.parse_netlist(PAIR), logic_spice.read_subckts(CELLS),
                            ports=PORTS[:-1] + ["q2"])
    assert "the module's ports are" in str(error.value)


def test_main_refuses_other_module(tmp_path):
    # the command line takes gain_ctrl only, and writes nothing otherwise
    output = tmp_path / "pair.spice"
    netlist = tmp_path / "pair.v"
    netlist.write_text(PAIR)
    with pytest.raises(SystemExit) as error:
        logic_spice.main(["--netlist", str(netlist), "--cells", str(CELLS), "--output", str(output)])
    assert "not gain_ctrl" in str(error.value)
    assert not output.exists()


def test_main_port_order(tmp_path):
    # gain_ctrl's pins, each output from an inverter of an input: the subcircuit's ports in the
    # order of the whole-LNA bench
    outputs = ["busy"] + [f"en_out_n[{i}]" for i in range(8)] + [f"en_tap_n[{i}]" for i in range(8)]
    cells = "".join(f"  sky130_fd_sc_hd__inv_2 u{index} (.A(load), .Y({name}));\n" for index, name in enumerate(outputs))
    netlist = tmp_path / "gain_ctrl.v"
    netlist.write_text("module gain_ctrl(clk, rst_n, code, load, busy, en_out_n, en_tap_n);\n"
                       "  input clk; input rst_n; input [1:0] code; input load; output busy;\n"
                       "  output [7:0] en_out_n; output [7:0] en_tap_n;\n" + cells + "endmodule\n")
    output = tmp_path / "gain_ctrl.spice"
    logic_spice.main(["--netlist", str(netlist), "--cells", str(CELLS), "--output", str(output)])
    lines = output.read_text().replace("\n+ ", " ").splitlines()
    assert lines[2].split() == [".subckt", "gain_ctrl"] + logic_spice.PORTS
    assert lines[3] == "Xu0 load dvss dvss dvdd dvdd busy sky130_fd_sc_hd__inv_2"
    assert len(lines) == 3 + len(outputs) + 1

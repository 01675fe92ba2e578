"""Tests of rtl/seq_netlist.py, the sequencer's gate-level Verilog to a SPICE subcircuit."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONVERTER = ROOT / "rtl" / "seq_netlist.py"
CASES = ROOT / "tests" / "cases"
GATES = CASES / "seq_gates_small.v"
CELLS = CASES / "seq_cells_small.spice"


def convert(tmp_path, *options, gates=GATES, cells=CELLS):
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(CONVERTER), str(gates), str(cells), str(out), *map(str, options)],
                            capture_output=True, text=True)
    return result, (out.read_text().splitlines() if out.exists() else [])


def wires(lines):
    return {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("Cwire")}


def test_cells_in_the_kit_pin_order(tmp_path):
    result, lines = convert(tmp_path, "--name", "jestr_seq_routed")
    assert result.returncode == 0, result.stderr
    assert lines[2] == ".subckt jestr_seq_routed CLK RST_N TRIP RANGE RESET RESETBAR PULSE RANGE_Q VPWR VGND"
    assert "Xcount_2___DFF_PN0_ CLK TRIP RST_N VGND VGND VPWR VPWR count_2_ sky130_fd_sc_hd__dfrtp_1" in lines
    assert "Xu1 count_2_ VGND VGND VPWR VPWR RESET sky130_fd_sc_hd__inv_1" in lines
    assert "Xu3 RANGE VGND VGND VPWR VPWR RANGE_Q sky130_fd_sc_hd__buf_1" in lines
    assert lines[-1] == ".ends jestr_seq_routed"
    assert wires(lines) == {}


# 10.414 fF on CLK, 2.5 fF on the escaped bus bit, in pF and in fF alike
def test_wire_capacitance(tmp_path):
    expected = {"CLK": 10.414e-15, "count_2_": 2.5e-15, "net1": 0.4e-15, "RESET": 3.1e-15}
    for spef in ("seq_wires_small.spef", "seq_wires_small_ff.spef"):
        result, lines = convert(tmp_path, "--spef", CASES / spef)
        assert result.returncode == 0, result.stderr
        found = wires(lines)
        assert found.keys() == expected.keys()
        for net, value in expected.items():
            assert abs(found[net] - value) < 1e-21, (spef, net, found[net])
        assert all(line.split()[2] == "VGND" for line in lines if line.startswith("Cwire"))


def assert_fails(result, lines, text):
    assert result.returncode != 0
    assert lines == []
    assert text in result.stderr


def test_garbled_wire_line_fails(tmp_path):
    assert_fails(*convert(tmp_path, "--spef", CASES / "seq_wires_garbled.spef"), "unreadable line *D_NET")


def test_wire_of_another_netlist_fails(tmp_path):
    assert_fails(*convert(tmp_path, "--spef", CASES / "seq_wires_unknown_net.spef"), "PULSE_OUT")


def test_spef_without_nets_fails(tmp_path):
    spef = tmp_path / "empty.spef"
    spef.write_text("\n".join(line for line in (CASES / "seq_wires_small.spef").read_text().splitlines()
                              if not line.startswith("*D_NET")))
    assert_fails(*convert(tmp_path, "--spef", spef), "no *D_NET")


def test_spef_without_unit_fails(tmp_path):
    spef = tmp_path / "nounit.spef"
    spef.write_text((CASES / "seq_wires_small.spef").read_text().replace("*C_UNIT 1 PF\n", ""))
    assert_fails(*convert(tmp_path, "--spef", spef), "*C_UNIT")


def test_missing_spef_fails(tmp_path):
    result, lines = convert(tmp_path, "--spef", tmp_path / "absent.spef")
    assert result.returncode != 0
    assert lines == []


def test_cell_outside_the_cell_netlist_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.read_text().replace("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"))
    assert_fails(*convert(tmp_path, cells=cells), "cell sky130_fd_sc_hd__buf_1 is not in")


def test_every_cell_extracted(tmp_path):
    config = tmp_path / "config.toml"
    names = ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"]
    config.write_text("cell = [\n" + "".join(f'  {{name = "{n}", parasitics = "c"}},\n' for n in names) + "]\n")
    result, lines = convert(tmp_path, "--extracted", config)
    assert result.returncode == 0, result.stderr


def test_cell_left_plain_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('cell = [\n  {name = "sky130_fd_sc_hd__dfrtp_1", parasitics = "c"},\n'
                      '  {name = "sky130_fd_sc_hd__inv_1", parasitics = "c"},\n'
                      '  {name = "sky130_fd_sc_hd__buf_1"},\n]\n')
    assert_fails(*convert(tmp_path, "--extracted", config), "['sky130_fd_sc_hd__buf_1']")

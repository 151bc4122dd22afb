# ==============================================================================
# test_gates_to_spice.py : gate netlist to kit-cell SPICE
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gates_to_spice  # noqa: E402

KIT = gates_to_spice.kit_ports(ROOT / "tests/cases/kit_cells.spice")

NETLIST = """
module top(clk, rst_n, q);
  input clk; wire clk; input rst_n; wire rst_n; output q; wire q;
  wire _0_;
  wire [1:0] stage;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .Q(stage[1]),
    .RESET_B(rst_n),
    .D(_0_),
    .CLK(clk)
  );
  sky130_fd_sc_hd__conb_1 _2_ (
    .HI(_0_)
  );
  assign q = stage[1];
endmodule
"""


def convert(text):
    module, aliases, instances = gates_to_spice.parse_verilog(text)
    return gates_to_spice.write_spice(module, ["clk", "rst_n", "q"], aliases, instances, KIT)


def test_pins_follow_kit_order():
    lines = convert(NETLIST).splitlines()
    assert lines[1] == ".subckt top vdd vss clk rst_n q"
    assert lines[2].split() == ["xn_1_", "clk", "n_0_", "rst_n", "vss", "vss", "vdd", "vdd",
                                "q", "sky130_fd_sc_hd__dfrtp_1"]


# ------------------------------------------------------------------------------
# Aliases
# ------------------------------------------------------------------------------

def flop_output(text):
    return convert(text).splitlines()[2].split()[8]


def test_port_alias_ties_the_port():
    assert flop_output(NETLIST) == "q"


def test_alias_of_a_port_either_way_round():
    assert flop_output(NETLIST.replace("assign q = stage[1];", "assign stage[1] = q;")) == "q"


def test_alias_chain_reaches_the_port():
    text = NETLIST.replace("assign q = stage[1];",
                           "assign stage[0] = stage[1]; assign q = stage[0];")
    assert flop_output(text) == "q"


def test_two_ports_on_one_net_are_shorted():
    text = NETLIST.replace("assign q = stage[1];", "assign q = stage[1]; assign rst_n = q;")
    lines = convert(text).splitlines()
    assert lines[2].split()[3] in ("q", "rst_n")
    assert lines[2].split()[8] in ("q", "rst_n")
    shorts = [line.split() for line in lines if line.startswith("v")]
    assert len(shorts) == 1
    assert sorted(shorts[0][1:3]) == ["q", "rst_n"] and shorts[0][3] == "0"


def test_tie_net_is_not_ground():
    tie = convert(NETLIST).splitlines()[3].split()
    assert tie[5] == "n_0_"
    assert "0" not in tie


def test_unknown_cell_fails():
    with pytest.raises(ValueError):
        convert(NETLIST.replace("conb_1", "conb_9"))


def test_unknown_pin_fails():
    with pytest.raises(ValueError):
        convert(NETLIST.replace(".HI(", ".HX("))


def test_unparsed_statement_fails():
    with pytest.raises(ValueError):
        convert(NETLIST.replace("assign q", "always @(posedge clk) q <= 1; assign q"))


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools/gates_to_spice.py"),
                             str(tmp_path / "absent.v"), str(ROOT / "tests/cases/kit_cells.spice"),
                             "--ports", "clk", "-o", str(tmp_path / "out.spice")],
                            capture_output=True)
    assert result.returncode != 0

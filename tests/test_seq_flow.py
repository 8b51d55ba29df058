"""Routed-netlist reader, clock-gate check, SPICE writer and the flow's report parsers."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import netlist  # noqa: E402
import seq_flow  # noqa: E402

GATED = r"""
module metsdd_seq (bias_en, clk, pd, ready, reset, rst_n);
 output bias_en;
 input clk;
 input pd;
 output ready;
 output reset;
 input rst_n;
 wire clknet_0_clk;
 wire enable;
 wire latched;
 wire gated;
 wire leaf;
 wire net;
 wire \state[0] ;

 sg13g2_buf_2 clkbuf_0 (.A(clk), .X(clknet_0_clk));
 sg13g2_nand2b_1 _1_ (.Y(enable), .B(pd), .A_N(bias_en));
 sg13g2_dllrq_1 \enable_latched$_DLATCH_N_  (.D(enable), .GATE_N(clknet_0_clk), .RESET_B(net),
    .Q(latched));
 sg13g2_tiehi tie (.L_HI(net));
 sg13g2_and2_1 _2_ (.A(clk), .B(latched), .X(gated));
 sg13g2_buf_2 clkbuf_1 (.A(gated), .X(leaf));
 sg13g2_dfrbpq_1 \state[0]$_DFF_  (.RESET_B(rst_n), .D(pd), .Q(\state[0] ), .CLK(leaf));
 sg13g2_dfrbpq_1 ff1 (.RESET_B(rst_n), .D(\state[0] ), .Q(bias_en), .CLK(gated));
 sg13g2_dfrbpq_1 ff2 (.RESET_B(rst_n), .D(bias_en), .Q(ready), .CLK(leaf));
 sg13g2_inv_1 ff3 (.A(ready), .Y(reset));
endmodule
"""

LIBRARY = """
.subckt sg13g2_buf_2 X A VDD VSS
.ends
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
.ends
.subckt sg13g2_dllrq_1 Q D GATE_N RESET_B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_and2_1 X A B VDD VSS
.ends
.subckt sg13g2_or2_1 X A B VDD VSS
.ends
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
"""


def module(text=GATED):
    return netlist.read_verilog(text)


# clock gate
def test_gate_found():
    latch, gate, flops = netlist.check_clock_gate(module())
    assert latch.name == "enable_latched$_DLATCH_N_"
    assert gate.name == "_2_"
    assert flops == 3


def test_flop_on_the_raw_clock_fails():
    text = GATED.replace(".Q(ready), .CLK(leaf)", ".Q(ready), .CLK(clknet_0_clk)")
    with pytest.raises(netlist.NetlistError, match="straight from clk"):
        netlist.check_clock_gate(module(text))


def test_gate_that_is_not_an_and_fails():
    text = GATED.replace("sg13g2_and2_1 _2_", "sg13g2_or2_1 _2_")
    with pytest.raises(netlist.NetlistError, match="not an AND gate"):
        netlist.check_clock_gate(module(text))


def test_latch_open_while_clock_high_fails():
    text = GATED.replace("sg13g2_dllrq_1", "sg13g2_dlhq_1").replace(".GATE_N(", ".GATE(")
    text = text.replace(", .RESET_B(net),", ",")
    with pytest.raises(netlist.NetlistError, match="not open while the clock is low"):
        netlist.check_clock_gate(module(text))


def test_missing_latch_fails():
    text = GATED.replace(".B(latched)", ".B(enable)")
    text = text.replace(r"sg13g2_dllrq_1 \enable_latched$_DLATCH_N_  (.D(enable), .GATE_N(clknet_0_clk), "
                        ".RESET_B(net),\n    .Q(latched));", "")
    with pytest.raises(netlist.NetlistError, match="one latch"):
        netlist.check_clock_gate(module(text))


def test_gate_fed_by_two_clocks_fails():
    text = GATED.replace(".B(latched)", ".B(clknet_0_clk)")
    with pytest.raises(netlist.NetlistError, match="does not combine"):
        netlist.check_clock_gate(module(text))


def test_delay_cell_is_not_a_latch():
    text = GATED.replace(".B(latched)", ".B(held)").replace(
        "sg13g2_tiehi tie", "sg13g2_dlygate4sd3_1 hold (.A(latched), .X(held));\n sg13g2_tiehi tie")
    assert netlist.check_clock_gate(module(text))[2] == 3


# reader
@pytest.mark.parametrize("damage", [
    lambda t: t.replace("endmodule", ""),
    lambda t: t.replace(".A(clk), .B(latched)", ".A(clk), .B(1'b1)"),
    lambda t: t.replace(" wire leaf;", " assign leaf = 1'b0;"),
    lambda t: t.replace(" wire leaf;", " assign leaf = ~gated;"),
    lambda t: t.replace("(.A(gated), .X(leaf));", "(.A(gated) .X(leaf));"),
    lambda t: "",
])
def test_garbled_netlist_fails(damage):
    with pytest.raises(netlist.NetlistError):
        netlist.check_clock_gate(module(damage(GATED)))


def test_output_port_alias_takes_the_port_name():
    text = GATED.replace(".Q(bias_en)", ".Q(bias_en_q)").replace(".A_N(bias_en)", ".A_N(bias_en_q)")
    text = text.replace("endmodule", " assign bias_en = bias_en_q;\nendmodule")
    instances = {i.name: i for i in module(text).instances}
    assert instances["ff1"].pins["Q"] == "bias_en"
    assert instances["_1_"].pins["A_N"] == "bias_en"


# SPICE writer
def test_spice_ports_pins_and_supplies():
    subcircuits = netlist.read_subcircuits(LIBRARY)
    text = netlist.write_spice(module(), subcircuits, "test")
    lines = text.splitlines()
    assert lines[1] == ".subckt metsdd_seq clk rst_n pd bias_en reset ready vddd vss"
    assert lines[-1] == ".ends metsdd_seq"
    assert "Xstate_0___DFF_ state_0_ leaf pd rst_n vddd vss sg13g2_dfrbpq_1" in lines
    assert "X_1_ enable bias_en pd vddd vss sg13g2_nand2b_1" in lines
    assert sum(line.startswith("X") for line in lines) == 10


def test_fill_cells_are_left_out():
    text = GATED.replace("endmodule", " sg13g2_fill_2 FILLER_0 ();\nendmodule")
    subcircuits = netlist.read_subcircuits(LIBRARY)
    assert "FILLER" not in netlist.write_spice(module(text), subcircuits, "test")


def test_spice_unknown_cell_fails():
    subcircuits = netlist.read_subcircuits(LIBRARY)
    del subcircuits["sg13g2_inv_1"]
    with pytest.raises(netlist.NetlistError, match="not in the SPICE library"):
        netlist.write_spice(module(), subcircuits, "test")


def test_spice_open_input_fails():
    text = GATED.replace(".D(pd), ", "")
    subcircuits = netlist.read_subcircuits(LIBRARY)
    with pytest.raises(netlist.NetlistError, match="not connected"):
        netlist.write_spice(module(text), subcircuits, "test")


def test_empty_library_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.read_subcircuits("* nothing here\n")


# flow reports
def test_derate_from_sdc():
    sdc = "create_clock -name clk -period 500\nset_timing_derate -early 0.95\nset_timing_derate -late 1.05\n"
    assert seq_flow.derate_pct(sdc) == pytest.approx(5.0)


@pytest.mark.parametrize("early, late, expected", [(0.97, 1.05, 3.0), (0.95, 1.02, 2.0)])
def test_derate_takes_the_smaller_side(early, late, expected):
    sdc = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert seq_flow.derate_pct(sdc) == pytest.approx(expected)


@pytest.mark.parametrize("sdc", ["set_timing_derate -early 0.95\n", "", "set_timing_derate -late x\n"])
def test_derate_missing_or_garbled_fails(sdc):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.derate_pct(sdc)


def test_route_violations(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("violation type: Short\n  srcs: net1 net2\nviolation type: Metal1.b\n  srcs: net3\n")
    log = "[INFO DRT-0199]   Number of violations = 9.\n[INFO DRT-0199]   Number of violations = 2.\n"
    assert seq_flow.route_violations(report, log) == 2
    report.write_text("")
    assert seq_flow.route_violations(report, log.replace("= 2.", "= 0.")) == 0


def test_route_report_disagreeing_or_missing_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.route_violations(report, "Number of violations = 3.\n")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.route_violations(report, "no count here\n")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.route_violations(tmp_path / "missing.rpt", "Number of violations = 0.\n")


def test_slacks():
    assert seq_flow.parse_slacks("setup_slack = 149.9\nhold_slack = -0.25\n") == {"setup": 149.9,
                                                                                  "hold": -0.25}


@pytest.mark.parametrize("text", ["setup_slack = 1.0\n", "setup_slack = 1.0\nhold_slack = INF?\n",
                                  "setup_slack = 1\nsetup_slack = 2\nhold_slack = 1\n"])
def test_slacks_missing_or_garbled_fail(text):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.parse_slacks(text)

import pytest

from knitratio import routed
from knitratio.routed import RoutedError

CELLS = """* two cells in the kit's form
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

NETLIST = """module top (clk,
    frame,
    q);
 input clk;
 input [1:0] frame;
 output q;

 wire _0_;
 wire \\count[2] ;

 sg13g2_inv_1 _1_ (.A(frame[1]),
    .Y(_0_));
 sg13g2_dfrbpq_1 \\count[2]$_DFF_P_  (.RESET_B(frame[0]),
    .D(_0_),
    .Q(\\count[2] ),
    .CLK(clk));
 sg13g2_inv_1 output1 (.A(\\count[2] ),
    .Y(q));
endmodule
"""

SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 _0_
*2 count\\[2\\]
*3 clk
*4 frame\\[1\\]
*5 frame\\[0\\]
*6 q

*PORTS
clk I

*D_NET *1 0.0012
*CONN
*END

*D_NET *2 0.0025
*D_NET *3 0.004
*D_NET *4 0.0001
*D_NET *5 0.0002
*D_NET *6 0.003
"""

ORDER = ["clk", "frame1", "frame0", "q"]


def build(netlist=NETLIST, spef=SPEF, order=ORDER):
    module, ports, instances = routed.read_verilog(netlist)
    return routed.subcircuit(module, ports, instances, routed.cell_pins(CELLS), routed.net_capacitance(spef), order)


def test_cells_take_the_kits_pin_order():
    lines = build().splitlines()
    assert lines[0] == ".subckt top clk frame1 frame0 q VDD VSS"
    assert lines[1] == "x1 n1 frame1 VDD VSS sg13g2_inv_1"
    assert lines[2] == "x2 n2 clk n1 frame0 VDD VSS sg13g2_dfrbpq_1"
    assert lines[3] == "x3 q n2 VDD VSS sg13g2_inv_1"


def test_each_net_gets_its_total_capacitance_in_farads():
    capacitors = {line.split()[1]: float(line.split()[3]) for line in build().splitlines() if line.startswith("cwire")}
    assert capacitors == pytest.approx({"n1": 1.2e-15, "n2": 2.5e-15, "clk": 4e-15, "frame1": 1e-16, "frame0": 2e-16, "q": 3e-15})


def test_femtofarad_units_are_read():
    capacitance = routed.net_capacitance(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert capacitance["clk"] == pytest.approx(4e-18)


def test_other_port_order_fails():
    with pytest.raises(RoutedError, match="ports"):
        build(order=["clk", "frame0", "q"])


def test_net_without_capacitance_fails():
    with pytest.raises(RoutedError, match="no capacitance"):
        build(spef=SPEF.replace("*D_NET *1 0.0012\n", ""))


def test_spef_net_missing_from_the_netlist_fails():
    with pytest.raises(RoutedError, match="lacks"):
        build(spef=SPEF + "*D_NET *7 0.001\n".replace("*7", "stray"))


def test_unknown_cell_fails():
    with pytest.raises(RoutedError, match="not in the kit"):
        build(netlist=NETLIST.replace("sg13g2_inv_1 output1", "sg13g2_buf_16 output1"))


def test_pin_the_cell_lacks_fails():
    with pytest.raises(RoutedError, match="does not have"):
        build(netlist=NETLIST.replace(".A(frame[1])", ".B(frame[1])"))


def test_assign_fails():
    with pytest.raises(RoutedError, match="assign"):
        build(netlist=NETLIST.replace("endmodule", " assign q = clk;\nendmodule"))


def test_garbled_capacitance_fails():
    with pytest.raises(RoutedError, match="not a capacitance"):
        routed.net_capacitance(SPEF.replace("*D_NET *2 0.0025", "*D_NET *2 0.00x25"))


def test_spef_without_units_fails():
    with pytest.raises(RoutedError, match="C_UNIT"):
        routed.net_capacitance(SPEF.replace("*C_UNIT 1 PF\n", ""))


def test_written_file_holds_the_cells_and_the_subcircuit(tmp_path):
    (tmp_path / "top.v").write_text(NETLIST)
    (tmp_path / "top.spef").write_text(SPEF)
    (tmp_path / "cells.spice").write_text(CELLS)
    count, wiring = routed.write(tmp_path / "top.v", tmp_path / "top.spef", tmp_path / "out.sp", ORDER,
                                 cells=tmp_path / "cells.spice")
    assert (count, wiring) == (3, pytest.approx(11e-15))
    text = (tmp_path / "out.sp").read_text()
    assert ".subckt sg13g2_inv_1 Y A VDD VSS" in text and ".subckt top clk frame1 frame0 q VDD VSS" in text


def test_missing_file_fails(tmp_path):
    with pytest.raises(RoutedError, match="top.v"):
        routed.write(tmp_path / "top.v", tmp_path / "top.spef", tmp_path / "out.sp", ORDER)

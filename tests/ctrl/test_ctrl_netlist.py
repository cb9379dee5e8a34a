import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "flow"))
import ctrl_netlist  # noqa: E402

FLOW_VERILOG = """\
module reith_ctrl (clk,
    en,
    ready,
    run);
 input clk;
 input en;
 output ready;
 output run;

 wire \\count[0] ;
 wire tie;

 sky130_fd_sc_hd__inv_1 _20_ (.A(clk),
    .Y(\\count[0] ));
 sky130_fd_sc_hd__dfrtp_1 \\run$_DFF_PN0_  (.D(tie),
    .Q(run),
    .RESET_B(en),
    .CLK(\\count[0] ));
 sky130_fd_sc_hd__conb_1 tie_cell (.HI(tie));
 sky130_fd_sc_hd__buf_1 out (.A(run),
    .X(ready));
endmodule
"""


def flow_netlist(tmp_path, text=FLOW_VERILOG):
    path = tmp_path / "6_final.v"
    path.write_text(text)
    return path


def body(spice):
    return [line for line in spice.splitlines() if line.startswith("X")]


def test_supplies_go_in_the_kit_pin_order(tmp_path):
    lines = body(ctrl_netlist.write_spice(flow_netlist(tmp_path)))
    assert "X_20_ clk vss vss vdd vdd count_0_ sky130_fd_sc_hd__inv_1" in lines
    assert "Xrun__DFF_PN0_ count_0_ tie en vss vss vdd vdd run sky130_fd_sc_hd__dfrtp_1" in lines
    assert "Xtie_cell vss vss vdd vdd tie open_tie_cell_LO sky130_fd_sc_hd__conb_1" in lines


def test_verilog_view_has_the_same_cells_without_supplies(tmp_path):
    spice = tmp_path / "reith_ctrl.spice"
    spice.write_text(ctrl_netlist.write_spice(flow_netlist(tmp_path)))
    verilog = ctrl_netlist.write_verilog(spice)
    assert "module reith_ctrl (clk, en, run, ready);" in verilog
    assert "sky130_fd_sc_hd__dfrtp_1 run__DFF_PN0_ (.CLK(count_0_), .D(tie), .RESET_B(en), .Q(run));" in verilog
    assert "sky130_fd_sc_hd__conb_1 tie_cell (.HI(tie));" in verilog
    assert "VPWR" not in verilog and "VGND" not in verilog


@pytest.mark.parametrize(
    "old, new",
    [
        ("module reith_ctrl (clk,", "module reith_ctrl (clock,"),
        ("sky130_fd_sc_hd__buf_1 out", "sky130_fd_sc_hd__nokit_1 out"),
        (".D(tie)", ".D(1'b1)"),
        (".A(run),", ".Z(run),"),
        ("endmodule", ""),
    ],
)
def test_unreadable_flow_netlist_fails(tmp_path, old, new):
    with pytest.raises(ctrl_netlist.NetlistError):
        ctrl_netlist.write_spice(flow_netlist(tmp_path, FLOW_VERILOG.replace(old, new)))


@pytest.mark.parametrize(
    "old, new",
    [
        ("count_0_ tie en vss vss vdd vdd", "count_0_ tie en vss vss vdd vss"),
        ("count_0_ tie en vss vss vdd vdd", "count_0_ tie en vss vss vdd"),
        (".subckt reith_ctrl vdd vss clk en run ready", ".subckt reith_ctrl vdd vss clk en ready run"),
    ],
)
def test_damaged_spice_fails(tmp_path, old, new):
    spice = tmp_path / "reith_ctrl.spice"
    spice.write_text(ctrl_netlist.write_spice(flow_netlist(tmp_path)).replace(old, new))
    with pytest.raises(ctrl_netlist.NetlistError):
        ctrl_netlist.write_verilog(spice)

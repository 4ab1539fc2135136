"""Tests of the routed control's transistor view."""

import importlib.util
import re
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("spice_view", Path(__file__).parent.parent / "flow" / "spice_view.py")
view = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(view)

CELLS = """.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
.ends
"""


def routed(extra=""):
    """A module that buffers every input port into an inner net and drives every output port."""
    inputs = [port for port in view.PORTS[:9]]
    outputs = [port for port in view.PORTS[9:]]
    lines = ["module espsub_control (clk, rst_n, dout, sel);"]
    for index, port in enumerate(inputs):
        name = f"\\{port} " if "[" in port else port
        lines.append(f" sg13g2_buf_1 in{index} (.A({name}), .X(\\inner[{index}] ));")
    for index, port in enumerate(outputs):
        name = f"\\{port} " if "[" in port else port
        lines.append(f" sg13g2_inv_1 out{index} (.A(\\inner[{index % 9}] ), .Y({name}));")
    lines.append(" sg13g2_buf_1 clkload0 (.A(\\inner[1] ));")
    lines.append(extra)
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spef_name(name):
    """A SPEF net name, with its brackets escaped."""
    return name.replace("[", "\\[").replace("]", "\\]")


SPEF = ("*C_UNIT 1 PF\n*NAME_MAP\n*1 inner\\[0\\]\n*2 dout\\[0\\]\n*D_NET *1 0.004\n*D_NET *2 0.0005\n"
        + "".join(f"*D_NET {spef_name(port)} 0.001\n" for port in view.PORTS if port != "dout[0]")
        + "".join(f"*D_NET {spef_name(f'inner[{index}]')} 0.002\n" for index in range(1, 9)))


def lines_of(text, start):
    return [line for line in text.splitlines() if line.startswith(start)]


def test_pins_follow_the_cell_file():
    text, count, _ = view.write_view(routed(), SPEF, CELLS)
    assert count == len(view.PORTS) + 1
    assert "xin2 n_inner_2_ dout1 vdd vss sg13g2_buf_1" in text
    assert "xout0 enable_track n_inner_0_ vdd vss sg13g2_inv_1" in text


def test_open_pins_get_their_own_node():
    text, _, _ = view.write_view(routed(), SPEF, CELLS)
    assert "xclkload0 n_clkload0_X_open n_inner_1_ vdd vss sg13g2_buf_1" in text


def test_net_capacitance_from_the_name_map():
    text, _, total = view.write_view(routed(), SPEF, CELLS)
    capacitors = {line.split()[1]: float(line.split()[3]) for line in lines_of(text, "cwire")}
    assert capacitors["n_inner_0_"] == pytest.approx(4e-15)
    assert capacitors["dout1"] == pytest.approx(0.5e-15)
    assert capacitors["sel7"] == pytest.approx(1e-15)
    assert total == pytest.approx(sum(capacitors.values()))


def test_ports_in_control_cosim_order():
    text, _, _ = view.write_view(routed(), SPEF, CELLS)
    header = lines_of(text, ".subckt")[0].split()
    assert header[2:11] == ["rst_n", "clk"] + [f"dout{k}" for k in range(1, 8)]
    assert header[-2:] == ["vdd", "vss"]


@pytest.mark.parametrize("extra", [" sg13g2_nand9_1 bad (.A(clk));", " assign sel[0] = clk;",
                                   " sg13g2_inv_1 bad (.A(clk), .Z(\\inner[0] ));"])
def test_unreadable_netlist_fails(extra):
    with pytest.raises(view.ViewError):
        view.write_view(routed(extra), SPEF, CELLS)


def test_assign_joins_a_net_to_its_port():
    netlist = routed().replace(".Y(\\sel[5] )", ".Y(\\sel[5]32 )").replace("endmodule", " assign sel[5] = \\sel[5]32 ;\nendmodule")
    spef = SPEF + "*D_NET sel\\[5\\]32 0.003\n"
    text, _, _ = view.write_view(netlist, spef, CELLS)
    assert "xout9 sel5 n_inner_0_ vdd vss sg13g2_inv_1" in text
    capacitors = {line.split()[1]: float(line.split()[3]) for line in lines_of(text, "cwire")}
    assert capacitors["sel5"] == pytest.approx(4e-15)


def test_net_missing_from_the_spef_fails():
    with pytest.raises(view.ViewError):
        view.write_view(routed(), SPEF.replace("*D_NET *1 0.004\n", ""), CELLS)

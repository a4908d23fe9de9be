import pytest

from model import BenchError, subckt_ports


def test_ports_follow_the_subckt_lines(tmp_path):
    cell = tmp_path / "cells.spice"
    cell.write_text(".subckt pfd ref fb loop_open up upb\n+ dn dnb vdd vss\n.ends pfd\n"
                    f'.include "{tmp_path / "coil.spice"}"\n')
    (tmp_path / "coil.spice").write_text(".subckt coil p n ct l=2n f0=4.8g csub=30f\n.ends coil\n")
    ports = subckt_ports(cell)
    assert ports["pfd"] == ["ref", "fb", "loop_open", "up", "upb", "dn", "dnb", "vdd", "vss"]
    assert ports["coil"] == ["p", "n", "ct"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        subckt_ports(tmp_path / "none.spice")
    cell = tmp_path / "cells.spice"
    cell.write_text(f'.include "{tmp_path / "gone.spice"}"\n')
    with pytest.raises(BenchError):
        subckt_ports(cell)


def test_coils_come_from_the_top(tmp_path):
    from model import coil_values

    top = tmp_path / "top.spice"
    top.write_text("xcoil_vco tank_p tank_n vdd coil l=2.6n f0=4.8g csub=30f\n"
                   "xcoil_i i_p i_n vdd coil l=20n f0=2.4g csub=40f\nxcoil_q q_p q_n vdd coil l=20n f0=2.4g csub=40f\n")
    assert coil_values(top)["xcoil_i"] == "l=20n f0=2.4g csub=40f"
    top.write_text("xcoil_vco tank_p tank_n vdd coil l=2.6n f0=4.8g csub=30f\n")
    with pytest.raises(BenchError):
        coil_values(top)
    with pytest.raises(BenchError):
        coil_values(tmp_path / "none.spice")

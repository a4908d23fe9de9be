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

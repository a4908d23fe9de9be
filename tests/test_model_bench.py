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


def test_pump_errors_fall_from_the_largest_on_each_side():
    from model import PUMP_ERRORS

    late = [error for error in PUMP_ERRORS if error > 0]
    early = [error for error in PUMP_ERRORS if error < 0]
    assert late == sorted(late, reverse=True)
    assert early == sorted(early)
    assert PUMP_ERRORS[-1] == 0
    assert min(early) <= -1e-9 and max(late) >= 1e-9


def stepped_bench(corner, runs):
    from model import Bench

    bench = object.__new__(Bench)
    bench.corner = corner

    def band_run(band, trim):
        runs.append(band)
        centre = 4.80e9 + 50e6 * (7.6 - band)
        return [(vctrl, centre + 600e6 * (vctrl - 0.85)) for vctrl in (0.45, 0.65, 0.85, 1.05, 1.25)]

    bench.band_run = band_run
    return bench


def test_tuning_stops_at_the_two_bands_that_bracket_the_target():
    runs = []
    table, step, measured = stepped_bench("tt", runs).tuning(4)
    assert runs == [7, 8]
    assert measured == [7, 8]
    assert step == pytest.approx(50e6, rel=1e-6)
    assert table["7"][0] == pytest.approx(4.83e9, rel=1e-9)


@pytest.mark.parametrize("corner, expected", [("ff_cold", [10, 9, 8, 7]), ("ss_hot", [5, 6, 7, 8]), ("other", [8, 7])])
def test_tuning_walks_from_a_stale_guess_either_way(corner, expected):
    runs = []
    _, _, measured = stepped_bench(corner, runs).tuning(4)
    assert runs == expected
    assert {7, 8} <= set(measured)


def lines_bench():
    from pathlib import Path

    from model import Bench, subckt_ports

    root = Path(__file__).resolve().parent.parent
    bench = object.__new__(Bench)
    bench.vdd = 1.8
    bench.ports = {}
    for name in ("ccmilfd", "vco", "ilfd_trim", "dummy_load", "cml_div2"):
        bench.ports |= subckt_ports(root / "netlist" / f"{name}.spice")
    bench.coils = {"xcoil_vco": "l=2.6n", "xcoil_i": "l=15n", "xcoil_q": "l=15n"}
    return bench


def test_tagged_ccmilfd_sits_on_its_own_vco_copy():
    bench = lines_bench()
    plain = bench.ilfd_lines(4, chain=False, outputs=False)
    tagged = bench.ilfd_lines(4, chain=False, outputs=False, tag="_b")
    [core] = [line for line in tagged if line.startswith("xilfd_b ")]
    assert core.split()[1:3] == ["tank_b_p", "tank_b_n"] and "i_b_p" in core.split()
    # the copy shares the trim levels and has a bias current of its own for each block it holds
    assert not any(line.startswith("vtrim") for line in tagged)
    assert sum(line.startswith("vtrim") for line in plain) == 3
    assert {line.split()[0] for line in tagged if line.startswith("i")} == {"iib_ilfd_b", "iib_div1_b", "iib_dummy_b"}
    names = [line.split()[0] for line in plain + tagged]
    assert len(names) == len(set(names))
    assert any(line.startswith("xdiv1_b i_b_p i_b_n") for line in tagged)
    with pytest.raises(BenchError):
        bench.ilfd_lines(4, chain=True, outputs=False, tag="_b")
    with pytest.raises(BenchError):
        bench.ilfd_lines(4, chain=False, outputs=True, tag="_b")

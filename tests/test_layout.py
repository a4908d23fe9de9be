import subprocess
import sys
from pathlib import Path

import gdstk
import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "ccmilfd_core.py"
NETLIST = ROOT / "netlist" / "ccmilfd_core.spice"

METALS = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)}
VIAS = {(68, 44): ("met1", "met2"), (69, 44): ("met2", "met3"), (70, 44): ("met3", "met4")}
LABEL_METAL = {(68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4"}
FAST_NETS = ("i_p", "i_n", "q_p", "q_n")
# bus taps are the one place where the q half differs from the mirrored i half
BUS_TAP = (69, 44)


def build(output):
    return subprocess.run([sys.executable, str(SCRIPT), str(output)], capture_output=True, text=True)


def ports():
    for line in NETLIST.read_text().splitlines():
        if line.startswith(".subckt ccmilfd_core"):
            return line.split()[2:]
    raise AssertionError("no .subckt ccmilfd_core line")


def boxes(cell):
    shapes = {}
    for polygon in cell.get_polygons():
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert len(polygon.points) == 4 and polygon.area() == pytest.approx((x1 - x0) * (y1 - y0))
        key = (polygon.layer, polygon.datatype)
        shapes.setdefault(key, []).append(tuple(round(v * 1000) for v in (x0, y0, x1, y1)))
    return shapes


def nets(cell):
    """metal islands joined through vias, named by their labels; diffusion and li are not followed"""
    islands = []
    for name, key in METALS.items():
        shapes = [p for p in cell.get_polygons() if (p.layer, p.datatype) == key]
        for merged in gdstk.boolean(shapes, [], "or"):
            islands.append((name, merged))
    parent = list(range(len(islands)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for key, (below, above) in VIAS.items():
        centres = [tuple(p.points.mean(axis=0)) for p in cell.get_polygons() if (p.layer, p.datatype) == key]
        if not centres:
            continue
        hits = {}
        for index, (name, polygon) in enumerate(islands):
            if name in (below, above):
                inside = numpy.array(gdstk.inside(centres, polygon))
                for via in numpy.flatnonzero(inside):
                    hits.setdefault(via, []).append(index)
        for via, members in hits.items():
            assert len(members) == 2, f"via at {centres[via]} lands on {len(members)} metals"
            parent[find(members[0])] = find(members[1])

    named = {}
    for label in cell.get_labels():
        metal = LABEL_METAL.get((label.layer, label.texttype))
        for index, (name, polygon) in enumerate(islands):
            if name == metal and polygon.contain(label.origin):
                named[label.text] = find(index)
    return islands, find, named


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    output = tmp_path_factory.mktemp("gds") / "ccmilfd_core.gds"
    result = build(output)
    assert result.returncode == 0, result.stderr
    library = gdstk.read_gds(str(output))
    top = library.top_level()
    assert [c.name for c in top] == ["ccmilfd_core"]
    return top[0]


def test_q_half_is_the_mirrored_i_half(cell):
    shapes = boxes(cell)
    assert len(shapes) > 15
    for key, found in shapes.items():
        mirrored = sorted((-x1, y0, -x0, y1) for x0, y0, x1, y1 in found)
        if key == BUS_TAP:
            assert sum(x1 <= 0 for x0, y0, x1, y1 in found) == sum(x0 >= 0 for x0, y0, x1, y1 in found)
        else:
            assert mirrored == sorted(found), f"layer {key} is not symmetric"


def test_the_mirror_check_sees_a_moved_shape(cell):
    shapes = boxes(cell)
    poly = shapes[(66, 20)]
    x0, y0, x1, y1 = poly[0]
    poly[0] = (x0 + 5, y0, x1 + 5, y1)
    mirrored = sorted((-x1, y0, -x0, y1) for x0, y0, x1, y1 in poly)
    assert mirrored != sorted(poly)


def test_fast_nets_have_equal_metal(cell):
    islands, find, named = nets(cell)
    for net in FAST_NETS + ("tank_p", "tank_n", "gj_p", "gj_n", "dj_p", "dj_n"):
        assert net in named, f"{net} label is on no metal"
    roots = [named[net] for net in FAST_NETS]
    assert len(set(roots)) == 4, "two fast nets share metal"

    areas = {}
    for net, root in zip(FAST_NETS, roots):
        areas[net] = sum(p.area() for index, (name, p) in enumerate(islands) if find(index) == root)
    smallest, largest = min(areas.values()), max(areas.values())
    assert smallest > 10.0
    assert largest / smallest < 1.01, areas

    for first, second in (("tank_p", "tank_n"), ("gj_p", "gj_n"), ("dj_p", "dj_n")):
        area = [sum(p.area() for index, (name, p) in enumerate(islands) if find(index) == named[net])
                for net in (first, second)]
        assert area[0] == pytest.approx(area[1], rel=0.01)


def test_every_port_is_labelled_on_its_metal(cell):
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    labels = {}
    for label in cell.get_labels():
        metal = LABEL_METAL.get((label.layer, label.texttype))
        assert metal is not None, f"label {label.text} on layer {label.layer}/{label.texttype}"
        on_metal = any(p.contain(label.origin) for p in shapes.get(METALS[metal], []))
        assert on_metal, f"label {label.text} is not on {metal}"
        labels.setdefault(label.text, 0)
        labels[label.text] += 1
    assert sorted(labels) == sorted(ports())
    assert all(count == 1 for count in labels.values())


def test_no_output_path_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert not list(tmp_path.iterdir())


def test_an_unwritable_output_fails(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    result = build(blocker / "ccmilfd_core.gds")
    assert result.returncode != 0
    assert not (blocker / "ccmilfd_core.gds").exists()


VCO_SCRIPT = ROOT / "layout" / "vco_core.py"
VCO_NETLIST = ROOT / "netlist" / "vco_core.spice"
# taps that join each half to its own tank or bank node, the one place where the halves differ
VCO_TAPS = {(68, 44), (69, 44), (70, 44)}


def vco_ports():
    lines = VCO_NETLIST.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.startswith(".subckt vco_core"):
            names = line.split()[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                names += more[1:].split()
            return names
    raise AssertionError("no .subckt vco_core line")


@pytest.fixture(scope="module")
def vco_cell(tmp_path_factory):
    output = tmp_path_factory.mktemp("gds") / "vco_core.gds"
    result = subprocess.run([sys.executable, str(VCO_SCRIPT), str(output)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    top = gdstk.read_gds(str(output)).top_level()
    assert [c.name for c in top] == ["vco_core"]
    return top[0]


def test_vco_halves_mirror_each_other(vco_cell):
    shapes = boxes(vco_cell)
    assert len(shapes) > 20
    for key, found in shapes.items():
        mirrored = sorted((-x1, y0, -x0, y1) for x0, y0, x1, y1 in found)
        if key in VCO_TAPS:
            assert sum(x1 <= 0 for x0, y0, x1, y1 in found) == sum(x0 >= 0 for x0, y0, x1, y1 in found), key
        else:
            assert mirrored == sorted(found), f"layer {key} is not symmetric"


def test_vco_taps_differ_between_halves(vco_cell):
    shapes = boxes(vco_cell)
    for key in VCO_TAPS:
        mirrored = sorted((-x1, y0, -x0, y1) for x0, y0, x1, y1 in shapes[key])
        assert mirrored != sorted(shapes[key]), f"layer {key} taps both halves alike"


def test_vco_ports_are_labelled_once_on_metal(vco_cell):
    shapes = {}
    for polygon in vco_cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    labels = []
    for label in vco_cell.get_labels():
        metal = LABEL_METAL.get((label.layer, label.texttype))
        assert metal is not None, f"label {label.text} on layer {label.layer}/{label.texttype}"
        assert any(p.contain(label.origin) for p in shapes.get(METALS[metal], [])), f"{label.text} is not on {metal}"
        labels.append(label.text)
    assert len(vco_ports()) == 15
    assert sorted(labels) == sorted(vco_ports())


def test_vco_fixed_mim_is_drawn_as_in_the_netlist(vco_cell):
    sizes = {}
    for polygon in vco_cell.get_polygons(layer=89, datatype=44):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        size = (round(x1 - x0, 3), round(y1 - y0, 3))
        sizes[size] = sizes.get(size, 0) + 1
    for line in VCO_NETLIST.read_text().splitlines():
        if line.startswith("xcfix_p"):
            values = dict(word.split("=") for word in line.split() if "=" in word)
            assert sizes.get((float(values["w"]), float(values["l"]))) == 2, sizes
            return
    raise AssertionError("no xcfix_p line")


@pytest.mark.parametrize("arguments", [[], ["one.gds", "two.gds"]])
def test_vco_wrong_arguments_fail(tmp_path, arguments):
    result = subprocess.run([sys.executable, str(VCO_SCRIPT), *arguments], capture_output=True, text=True,
                            cwd=tmp_path)
    assert result.returncode != 0
    assert not list(tmp_path.iterdir())


def test_vco_unwritable_output_fails(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    result = subprocess.run([sys.executable, str(VCO_SCRIPT), str(blocker / "vco_core.gds")], capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert not (blocker / "vco_core.gds").exists()


def test_vco_drawn_fingers_match_the_netlist(vco_cell):
    poly = vco_cell.get_polygons(layer=66, datatype=20)
    diff = vco_cell.get_polygons(layer=65, datatype=20)
    drawn = len(gdstk.boolean(gdstk.boolean(poly, [], "or"), gdstk.boolean(diff, [], "or"), "and"))
    fingers = 0
    for line in VCO_NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("x") and any("fet" in word for word in words):
            values = dict(word.split("=") for word in words if "=" in word)
            fingers += int(values.get("nf", 1))
    assert drawn == fingers == 120

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8_lvt"
HEAD = ".subckt core a b c vss\n"
TAIL = "C0 a vss 1.5f\n.ends\n"


def finger(name, drain, gate, source, ad, as_, w="4", l="0.15", pd=None, ps=None):
    pd = pd if pd is not None else 2 * ad + 1
    ps = ps if ps is not None else 2 * as_ + 1
    return f"{name} {drain} {gate} {source} vss {NFET} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l}\n"


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


def test_fingers_turned_to_the_first_and_averaged():
    # the second finger is drawn source first: its drain side (0.2) belongs to the first finger's source side
    text = HEAD + finger("X0", "a", "b", "c", 0.6, 1.2) + finger("X1", "c", "b", "a", 0.2, 0.4) + TAIL
    merged, fingers, count = merge_fingers.merge(text)
    [fields] = instances(merged)
    values = parameters(fields)
    assert (fingers, count) == (2, 1)
    assert fields[1:5] == ["a", "b", "c", "vss"]
    assert float(values["ad"]) == pytest.approx((0.6 + 0.4) / 2)
    assert float(values["as"]) == pytest.approx((1.2 + 0.2) / 2)
    assert float(values["pd"]) == pytest.approx((2.2 + 1.8) / 2)
    assert values["m"] == "2" and values["mult"] == "2"
    assert "C0 a vss 1.5f" in merged


def test_different_width_gate_or_length_stay_apart():
    text = (HEAD + finger("X0", "a", "b", "c", 0.6, 0.6) + finger("X1", "a", "b", "c", 0.6, 0.6, w="3")
            + finger("X2", "a", "c", "b", 0.6, 0.6) + finger("X3", "a", "b", "c", 0.6, 0.6, l="0.5")
            + finger("X4", "a", "b", "c", 0.6, 0.6) + TAIL)
    merged, fingers, count = merge_fingers.merge(text)
    rows = instances(merged)
    assert (fingers, count) == (5, 4)
    assert [row[0] for row in rows] == ["X0", "X1", "X2", "X3"]
    assert parameters(rows[0])["m"] == "2"
    assert all("m" not in parameters(row) for row in rows[1:])


@pytest.mark.parametrize("text", [
    HEAD + f"X0 a b c vss {NFET} ad=0.6 pd=2 as=0.6 w=4 l=0.15\n" + TAIL,           # no ps
    HEAD + f"X0 a b c vss {NFET} ad=0.6 pd=2 as=0.6 ps=2 w=4 l=0.15 m=2\n" + TAIL,   # already multiplied
    HEAD + f"X0 a b c vss {NFET} ad=0.6 pd=2 as=0.6 ps=2 w=4\n+ l=0.15\n" + TAIL,    # continuation
    HEAD + f"X0 a b c vss {NFET} ad=0.6 pd 2 as=0.6 ps=2 w=4 l=0.15\n" + TAIL,       # garbled
    HEAD + TAIL,                                                                     # no transistor
    "",
])
def test_garbled_or_missing_input_fails(text):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text)


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and not (tmp_path / "out.spice").exists()

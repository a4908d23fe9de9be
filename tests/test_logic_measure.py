import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "verif"))

from edges import edges_between, phase_in_period  # noqa: E402
from run_logic import read_outcomes, read_reset_unknowns  # noqa: E402

RISES = [0, 10, 20, 30, 40]


def test_edges_between_counts_the_end_and_not_the_start():
    assert edges_between(RISES, 5, 25) == 2
    assert edges_between(RISES, 10, 20) == 1
    assert edges_between(RISES, 9, 31) == 3
    assert edges_between(RISES, 40, 40) == 0


def test_edges_between_refuses_a_reversed_window():
    with pytest.raises(ValueError):
        edges_between(RISES, 25, 5)


def test_phase_in_period_from_the_last_edge():
    assert phase_in_period(225, [100, 200], 100) == pytest.approx(0.25)
    assert phase_in_period(199, [100, 200], 100) == pytest.approx(0.99)
    assert phase_in_period(200, [100, 200], 100) == 0


def test_phase_in_period_needs_an_edge_and_a_period():
    with pytest.raises(ValueError):
        phase_in_period(50, [100, 200], 100)
    with pytest.raises(ValueError):
        phase_in_period(150, [100, 200], 0)


def test_reset_unknowns_read_once():
    assert read_reset_unknowns("in reset: 0 unknown output bits\nreset_unknowns = 3\n") == 3
    assert read_reset_unknowns("reset_unknowns = 0") == 0


@pytest.mark.parametrize("text", ["", "reset_unknowns = x\n", "reset_unknowns = 1\nreset_unknowns = 1\n",
                                  "reset_unknowns=1\n"])
def test_reset_unknowns_missing_or_garbled(text):
    with pytest.raises(ValueError):
        read_reset_unknowns(text)


RESULTS = """<testsuites><testsuite name="all">
<testcase name="first" classname="test_logic"/>
<testcase name="second" classname="test_logic"><failure message="lock not held"/></testcase>
<testcase name="third" classname="test_logic"><error message="crash"/></testcase>
</testsuite></testsuites>"""


def test_outcomes_count_failures_and_errors():
    assert read_outcomes(RESULTS, 3) == {"first": "pass", "second": "FAIL", "third": "FAIL"}


def test_outcomes_missing_cases_or_garbled_xml():
    with pytest.raises(ValueError):
        read_outcomes(RESULTS, 4)
    with pytest.raises(Exception):
        read_outcomes("<testsuites><testcase name=", 1)

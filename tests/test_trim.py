import filecmp
import math
import subprocess
import sys

import pytest

from arete_ref import trim
from arete_ref.trim import TrimError

# 1.5 mV steps from 0.58 V: code 13 is 0.5995 V and code 14 is 0.601 V
LINEAR = tuple(0.58 + 0.0015 * code for code in range(32))
GOOD = """# a table
target 0.6
settle 40
tau 2.5
width 2
0 0.59
1 0.595
2 0.6
3 0.605
"""


# known answers
def test_search_between_codes():
    assert trim.search(LINEAR, 0.6) == (13, [16, 8, 12, 14, 13])


def test_code_on_target_is_kept():
    assert trim.search(LINEAR, LINEAR[13]) == (13, [16, 8, 12, 14, 13])
    assert trim.search(LINEAR, LINEAR[14]) == (14, [16, 8, 12, 14, 15])


def test_target_just_under_a_code():
    assert trim.search(LINEAR, LINEAR[14] - 1e-9) == (13, [16, 8, 12, 14, 13])


def test_ends_of_the_range():
    assert trim.search(LINEAR, 0.5) == (0, [16, 8, 4, 2, 1])
    assert trim.search(LINEAR, LINEAR[0]) == (0, [16, 8, 4, 2, 1])
    assert trim.search(LINEAR, 0.7) == (31, [16, 24, 28, 30, 31])


def test_highest_code_not_above_on_every_target():
    for code in range(32):
        for target in (LINEAR[code], LINEAR[code] + 0.0007):
            assert trim.search(LINEAR, target)[0] == code


def test_six_bits():
    table = tuple(0.58 + 0.00075 * code for code in range(64))
    code, trials = trim.search(table, 0.6, width=6)
    assert code == 26
    assert trials == [32, 16, 24, 28, 26, 27]


def test_falling_pair_both_orders():
    rising = list(LINEAR)
    falling = list(LINEAR)
    falling[13], falling[14] = LINEAR[14], LINEAR[13]
    assert trim.search(rising, 0.6)[0] == 13
    # code 14 now reads 0.5995 V, under the target, and code 15 is above it
    assert trim.search(falling, 0.6) == (14, [16, 8, 12, 14, 15])
    falling_target = 0.6005
    assert trim.search(rising, falling_target)[0] == 13
    assert trim.search(falling, falling_target)[0] == 14


def test_settling_law():
    assert trim.approach(0.0, 1.0, 5, 5.0) == pytest.approx(1 - math.exp(-1), rel=1e-12)
    assert trim.approach(1.0, 0.0, 10, 5.0) == pytest.approx(math.exp(-2), rel=1e-12)
    assert trim.approach(0.3, 0.7, 1, 0.0) == 0.7


def test_search_with_settling():
    # trial 2 (0.3 V) seen at 0.3 (1 - 1/e) = 0.190 V from 0 V, so it is kept; trial 3
    # starts from 0.3 - 0.3 e^-3 and is seen at 0.358 V, so it is cleared
    table = (0.1, 0.2, 0.3, 0.4)
    assert trim.search(table, 0.25, width=2) == (1, [2, 1])
    steps = trim.search_steps(table, 0.25, settle=1, tau=1.0, width=2, start=0.0)
    assert [step.trial for step in steps] == [2, 3]
    assert steps[0].seen == pytest.approx(0.3 * (1 - math.exp(-1)), rel=1e-12)
    assert steps[1].applied == pytest.approx(0.3 * (1 - math.exp(-3)), rel=1e-12)
    assert steps[1].seen == pytest.approx(0.4 - (0.4 - steps[1].applied) * math.exp(-1),
                                          rel=1e-12)
    assert [step.kept for step in steps] == [True, False]
    assert trim.search(table, 0.25, settle=1, tau=1.0, width=2, start=0.0) == (2, [2, 3])


def test_settled_start_by_default():
    unsettled = trim.search(LINEAR, 0.6, settle=12, tau=8.0)
    assert trim.search(LINEAR, 0.6, settle=12, tau=8.0, start=LINEAR[16]) == unsettled
    assert trim.search(LINEAR, 0.6, settle=2000, tau=8.0)[0] == 13


def test_onehot():
    assert trim.onehot(0) == 1
    assert trim.onehot(16) == 0x10000
    assert trim.onehot(31) == 1 << 31
    assert trim.onehot(63, width=6) == 1 << 63
    for code in (-1, 32, 1.0, True):
        with pytest.raises(TrimError):
            trim.onehot(code)


# bad input to the search
@pytest.mark.parametrize("change", [
    {"table": LINEAR[:31]},
    {"table": LINEAR[:16] + (float("nan"),) + LINEAR[17:]},
    {"table": 0.6},
    {"table": LINEAR[:16] + ("0.6",) + LINEAR[17:]},
    {"target": float("inf")},
    {"target": None},
    {"settle": 0},
    {"settle": 2.5},
    {"tau": -1.0},
    {"width": 6},
    {"width": 0},
    {"start": float("nan")},
])
def test_search_refuses(change):
    arguments = {"table": LINEAR, "target": 0.6, "settle": 40, "tau": 1.0, "width": 5,
                 "start": None}
    arguments.update(change)
    with pytest.raises(TrimError):
        trim.search(**arguments)


# table files
def test_read_table(tmp_path):
    path = tmp_path / "good.trim"
    path.write_text(GOOD)
    table = trim.read_table(path)
    assert table == trim.Table(0.6, 40, 2.5, 2, (0.59, 0.595, 0.6, 0.605))


def test_round_trip(tmp_path):
    table = trim.Table(LINEAR[7], 12, 8.0, 5, LINEAR)
    path = tmp_path / "linear.trim"
    trim.write_table(path, table, "linear ladder")
    assert path.read_text().splitlines()[0] == "# linear ladder"
    assert trim.read_table(path) == table


@pytest.mark.parametrize("text, message", [
    ("", "missing target"),
    (GOOD.replace("target 0.6\n", ""), "missing target"),
    (GOOD.replace("tau 2.5\n", "tau 2.5\ntau 3\n"), "given twice"),
    (GOOD.replace("settle 40", "settle forty"), "not an integer"),
    (GOOD.replace("settle 40", "settle 0"), "settling count"),
    (GOOD.replace("tau 2.5", "tau -1"), "time constant"),
    (GOOD.replace("width 2", "width 3"), "4 VREF values for width 3"),
    (GOOD.replace("2 0.6\n", ""), "code 3 where 2 was expected"),
    (GOOD.replace("2 0.6", "2 0.6 0.7"), "two fields"),
    (GOOD.replace("2 0.6", "2 nan"), "not finite"),
    (GOOD.replace("2 0.6", "2 0,6"), "not a number"),
    (GOOD + "width 2\n", "after the VREF rows"),
    (GOOD.replace("width 2", "width two"), "not an integer"),
    (GOOD[:-8], "3 VREF values"),
])
def test_garbled_tables(tmp_path, text, message):
    path = tmp_path / "bad.trim"
    path.write_text(text)
    with pytest.raises(TrimError, match=message):
        trim.read_table(path)


def test_missing_and_binary_tables(tmp_path):
    with pytest.raises(TrimError, match="not found"):
        trim.read_table(tmp_path / "none.trim")
    binary = tmp_path / "binary.trim"
    binary.write_bytes(b"\xff\xfe\x00target")
    with pytest.raises(TrimError):
        trim.read_table(binary)


# committed cases
def test_trim_cases_regenerate_exactly(cases, tmp_path):
    subprocess.run([sys.executable, str(cases / "make_trim_cases.py"), str(tmp_path)],
                   check=True)
    generated = sorted(path.name for path in tmp_path.iterdir())
    assert generated
    for name in generated:
        assert filecmp.cmp(tmp_path / name, cases / "trim" / name, shallow=False), name
        first = (cases / "trim" / name).read_text().splitlines()[0]
        assert first.startswith("# generated by tests/cases/make_trim_cases.py")


def test_every_committed_table_reads(cases):
    paths = sorted((cases / "trim").iterdir())
    assert paths
    for path in paths:
        trim.read_table(path)

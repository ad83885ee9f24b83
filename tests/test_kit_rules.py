import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# loaded by its path, because layout/ also holds arete_ref.py, whose name would hide the
# project's arete_ref package from the other tests
_spec = importlib.util.spec_from_file_location("kit_rules", ROOT / "layout" / "kit_rules.py")
kit_rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(kit_rules)
LAYERS = kit_rules.LAYERS

GENERATOR = ROOT / "tests" / "cases" / "make_rule_cases.py"
RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
         "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]
LINE = re.compile(r"(\S+) (\S+) (?:no shapes|(\d+) violations?)(?: worst (\S+) um)?")


@pytest.fixture(scope="module")
def rule_cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    subprocess.run([sys.executable, str(GENERATOR), str(folder)], cwd=ROOT, check=True)
    return folder


def run_rules(*paths):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "kit_rules.py"), *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)


def report(result):
    lines = result.stdout.splitlines()
    rules = {}
    for line in lines[:-1]:
        match = LINE.match(line)
        assert match, line
        count = None if match[3] is None else int(match[3])
        worst = None if match[4] is None else float(match[4])
        rules[match[2]] = (count, worst)
    return lines[-1], rules


def assert_only(result, rule, worst=None):
    verdict, rules = report(result)
    assert list(rules) == RULES
    for name, (count, _) in rules.items():
        if name == rule:
            assert count and count > 0, name
        else:
            assert not count, name
    if worst is not None:
        assert rules[rule][1] == pytest.approx(worst, abs=2e-3)
    assert verdict == "kit_rules: FAIL"
    assert result.returncode == 1, result.stderr


def assert_clean(result):
    verdict, rules = report(result)
    assert list(rules) == RULES
    assert not any(count for count, _ in rules.values())
    assert verdict == "kit_rules: PASS"
    assert result.returncode == 0, result.stderr


# clean cell
def test_clean(rule_cases):
    result = run_rules(rule_cases / "clean.gds")
    assert_clean(result)
    _, rules = report(result)
    assert all(count == 0 for count, _ in rules.values())
    assert rules["LU.b"][1] == pytest.approx(15.0, abs=2e-3)
    assert rules["TM2.bR"][1] == pytest.approx(5.0)


# latch-up
@pytest.mark.parametrize("case, worst", [
    ("lu_inside", 19.99),
    ("lu_at_limit", 20.0),
    ("lu_corner_inside", 19.9945),
    ("lu_in_nwell", 3.0),
])
def test_latchup_met(rule_cases, case, worst):
    result = run_rules(rule_cases / f"{case}.gds")
    assert_clean(result)
    assert report(result)[1]["LU.b"][1] == pytest.approx(worst, abs=2e-3)


@pytest.mark.parametrize("case, worst", [
    ("lu_outside", 20.01),
    ("lu_corner_outside", 20.0132),
    ("lu_partial", 30.0),
    ("lu_nwell_tie", None),
])
def test_latchup_violated(rule_cases, case, worst):
    assert_only(run_rules(rule_cases / f"{case}.gds"), "LU.b", worst)


def test_empty_inputs_are_named(rule_cases):
    result = run_rules(rule_cases / "lu_inside.gds")
    assert "(no shapes: NWell," in result.stdout
    assert f"{rule_cases / 'lu_inside.gds'} TM2.bR no shapes (TopMetal2)" in result.stdout.splitlines()


# wide-metal spacing
SPACINGS = [("m1e", "M1.e", 0.22), ("m2e", "M2.e", 0.24), ("m3e", "M3.e", 0.24),
            ("m5e", "M5.e", 0.24), ("m1f", "M1.f", 0.6), ("m4f", "M4.f", 0.6),
            ("tm2br", "TM2.bR", 5.0)]


@pytest.mark.parametrize("stem, rule, space", SPACINGS)
def test_spacing_under(rule_cases, stem, rule, space):
    assert_only(run_rules(rule_cases / f"{stem}_under.gds"), rule, space - 0.01)


@pytest.mark.parametrize("variant", ["at_limit", "short_run", "narrow"])
@pytest.mark.parametrize("stem, rule, space", SPACINGS)
def test_spacing_met(rule_cases, stem, rule, space, variant):
    result = run_rules(rule_cases / f"{stem}_{variant}.gds")
    assert_clean(result)
    if variant == "at_limit":
        assert report(result)[1][rule][1] == pytest.approx(space)


# files that cannot be checked
@pytest.mark.parametrize("case, message", [
    ("garbled", "not a GDS file"),
    ("truncated", "cannot read"),
    ("missing", "file not found"),
    ("no_activ", "no shapes on Activ"),
    ("no_metal1", "no shapes on Metal1"),
    ("no_top", "exactly one top cell, found 0"),
    ("two_tops", "exactly one top cell, found 2"),
])
def test_unreadable(rule_cases, case, message):
    result = run_rules(rule_cases / f"{case}.gds")
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout.splitlines() == ["kit_rules: FAIL"]


def test_several_files(rule_cases):
    result = run_rules(rule_cases / "clean.gds", rule_cases / "m2e_under.gds")
    assert result.returncode == 1
    assert result.stdout.count(" M2.e ") == 2
    assert result.stdout.endswith("kit_rules: FAIL\n")

    result = run_rules(rule_cases / "clean.gds", rule_cases / "missing.gds")
    assert result.returncode == 2
    assert len(result.stdout.splitlines()) == len(RULES) + 1


def test_no_argument():
    assert run_rules().returncode != 0


# layer numbers against the kit layer files
def test_layers_match_kit():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    tech = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"

    properties = (tech / "sg13g2.lyp").read_text()
    sources = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)[^<]*</source>", properties))
    for name, (number, datatype) in LAYERS.items():
        key = name if "." in name else f"{name}.drawing"
        assert sources[key] == f"{number}/{datatype}", name

    streams = {}
    for line in (tech / "sg13g2.map").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[1].startswith("NET"):
            streams[words[0]] = (int(words[2]), int(words[3]))
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"):
        assert streams[name] == LAYERS[name], name

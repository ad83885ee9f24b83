import re
from pathlib import Path

import pytest

from arete_ref import model_bench, trim_bench
from arete_ref.model_bench import BenchError, fill_deck

ROOT = Path(__file__).resolve().parent.parent
LEFT = re.compile(r"\$[A-Z]")


def test_model_decks_filled(tmp_path):
    decks = model_bench.write_decks(tmp_path, "header.spice", "cells.spice", ROOT)
    assert sorted(decks) == sorted(model_bench.BLOCKS)
    for path in decks.values():
        text = path.read_text()
        assert text.splitlines()[0].startswith("arete-ref model:")
        assert ".include header.spice" in text
        assert not LEFT.search(text)
    assert ".param i_ref=1e-07" in decks["bipolar"].read_text()
    assert "i_r2=1e-07 i_r3=2e-07" in decks["resistors"].read_text()


def test_trim_decks_filled():
    table = trim_bench.table_deck("header.spice", "cells.spice", ROOT)
    assert ".param sel=0 code=16 search_temp=27" in table
    found = trim_bench.found_deck("header.spice", "cells.spice", ROOT, {0: 18, 1: 17})
    assert ".param code0=18 code1=17" in found
    mixed = trim_bench.mixed_deck("header.spice", "cells.spice", ROOT, 0.6)
    assert "t_start=0.00015" in mixed
    assert "rtap31 tap_out31 tap31 1k" in mixed
    for text in (table, found, mixed):
        assert not LEFT.search(text)


def test_unknown_param_fails():
    with pytest.raises(BenchError):
        fill_deck(ROOT, "trim_table", "h", "n", [("codes", 3)])


def test_unused_field_fails():
    with pytest.raises(BenchError):
        fill_deck(ROOT, "model_core", "h", "n", fields={"LADDER": "w0_0"})


def test_missing_deck_fails(tmp_path):
    with pytest.raises(BenchError):
        fill_deck(tmp_path, "trim_table", "h", "n")

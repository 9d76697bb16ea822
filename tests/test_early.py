import pathlib
import shutil

import pytest

from bomret import early
from bomret.run import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent


def _root(tmp_path):
    """A tree with empty blocks and the real top level, which the power and stopped decks read."""
    for block in set(early.POWER_BLOCKS + early.STOPPED_BLOCKS + early.RAMP_BLOCKS):
        (tmp_path / block).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / block).write_text("")
    shutil.copyfile(ROOT / early.TOP, tmp_path / early.TOP)
    return tmp_path


def _corner(name, seed=""):
    return {"header": "h.spice", "netlist": "n.spice", "corner": name, "process": name, "seed": seed}


@pytest.mark.parametrize("name, runs", [
    ("ff", ["power", "stopped_high", "stopped_low", "sense_ramp"]),
    ("tt", ["power", "sense_ramp"]),
    ("ss", ["sense_ramp"]),
])
def test_the_runs_due_at_each_corner_follow_the_rows(tmp_path, name, runs):
    assert [run for _, run in early.due(_corner(name), _root(tmp_path), 16)] == runs


def test_a_mismatch_sample_starts_nothing(tmp_path):
    assert early.due(_corner("ff", seed="3"), _root(tmp_path), 16) == []


def test_the_early_deck_is_the_benchs_own(tmp_path):
    root = _root(tmp_path)
    ahead = dict((name, text) for text, name in early.due(_corner("ff"), root, 16))
    _, own = early.stopped(_corner("ff"), root, 16)
    assert [ahead[name] for _, name in own] == [text for text, _ in own]
    assert "Vtrim4 trim4_in 0 {vdd}" in ahead["power"] and "Vtrim3 trim3_in 0 0" in ahead["power"]


def test_a_missing_block_fails(tmp_path):
    root = _root(tmp_path)
    (root / early.RAMP_BLOCKS[0]).unlink()
    with pytest.raises(BenchError):
        early.due(_corner("ss"), root, 16)

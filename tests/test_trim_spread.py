import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).parent.parent / "scripts" / "trim_spread.py"
spec = importlib.util.spec_from_file_location("trim_spread", SCRIPT)
trim_spread = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_spread)


def rows(kind, corner, values):
    return [{"row": kind, "where": f"{corner} sample {k + 1}", "value": str(v)} for k, v in enumerate(values)]


def test_sigma_and_signed_worst_error():
    table = trim_spread.spread(rows("trip_trimmed", "ss", [0.49, 0.50, 0.51, 0.504]))
    count, mean, sigma, worst = table[("ss", "trimmed")]
    assert count == 4
    assert mean == pytest.approx(0.501)
    assert sigma == pytest.approx(0.008406, rel=1e-3)
    assert worst == pytest.approx(-0.01)


def test_worst_is_taken_in_either_order():
    for values in ([0.495, 0.512, 0.49], [0.49, 0.512, 0.495]):
        assert trim_spread.spread(rows("trip_untrimmed", "ff", values))[("ff", "untrimmed")][3] == pytest.approx(0.012)


def test_other_rows_are_ignored_and_corners_kept_apart():
    table = trim_spread.spread(rows("trip_trimmed", "tt", [0.5, 0.502]) + rows("margin", "tt", [1.0])
                               + rows("trip_trimmed", "ff", [0.48, 0.48]))
    assert table[("tt", "trimmed")][3] == pytest.approx(0.002)
    assert table[("ff", "trimmed")][2] == 0.0


def test_empty_or_garbled_table_fails():
    with pytest.raises(ValueError):
        trim_spread.spread(rows("margin", "tt", [1.0]))
    with pytest.raises(ValueError):
        trim_spread.spread([{"row": "trip_trimmed", "where": "tt sample 1", "value": "n/a"}])

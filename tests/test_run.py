import pytest

from bomret.run import BenchError, environment, includes, printed, run_bench

LOG = """\
Circuit: trim search
trim_code = 15
other = 2
trim_code = 17
garbled = 1.2.3
"""


def test_last_printed_value_is_taken():
    assert printed(LOG, "trim_code") == 17
    assert printed(LOG, "other") == 2


def test_absent_figure_fails():
    with pytest.raises(BenchError):
        printed(LOG, "trip_vdd")


def test_garbled_figure_fails():
    with pytest.raises(BenchError):
        printed(LOG, "garbled")


def test_environment_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError):
        environment()


def test_failing_body_exits_non_zero():
    def body():
        raise BenchError("no waveform")
    with pytest.raises(SystemExit) as stop:
        run_bench("trim", body)
    assert stop.value.code == 1


def test_includes_put_header_and_netlist_first(tmp_path):
    (tmp_path / "block.spice").write_text("")
    corner = {"header": "h.spice", "netlist": "n.spice"}
    assert includes(corner, tmp_path, ["block.spice"]) == ["h.spice", "n.spice", tmp_path / "block.spice"]


def test_missing_block_fails(tmp_path):
    with pytest.raises(BenchError):
        includes({"header": "h", "netlist": "n"}, tmp_path, ["absent.spice"])

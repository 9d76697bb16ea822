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


# WHOLE-CIRCUIT SLOTS
def test_slots_are_handed_out_once_each_and_the_next_waits(tmp_path, monkeypatch):
    import threading
    from bomret import run
    monkeypatch.setattr(run, "SLOTS", tmp_path)
    monkeypatch.setattr(run, "WHOLE_SLOTS", 2)
    monkeypatch.setattr(run, "SLOT_POLL", 0.01)
    got = []
    with run.slot("whole") as first, run.slot("whole") as second, run.slot("cpu") as cpu:
        waiter = threading.Thread(target=lambda: got.append(run.slot("whole").__enter__()))
        waiter.start()
        waiter.join(0.3)
        assert {first, second} == {0, 1}
        assert cpu == 0
        assert got == []
    waiter.join(2)
    assert got in ([0], [1])


# NGSPICE
DECK = """resistor divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
let half = v(b)
echo "half = $&half"
{extra}
.endc
.end
"""


def test_a_run_returns_its_log_and_books_its_cost(tmp_path):
    from bomret.run import ngspice
    log = ngspice(DECK.format(extra=""), tmp_path, "divider")
    assert printed(log, "half") == pytest.approx(0.5)
    costs = (tmp_path / "costs.txt").read_text().split()
    assert costs[0] == "divider" and costs[2].startswith("cpu_s=") and costs[3].startswith("peak_mb=")


def test_a_failed_measure_fails_the_run(tmp_path):
    from bomret.run import ngspice
    with pytest.raises(BenchError):
        ngspice(DECK.format(extra="meas op nothing find v(c)"), tmp_path, "broken")

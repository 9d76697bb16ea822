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


# SHARED RUNS
CELLS = """* cells of one bench
.subckt half a b
R1 a b 1k
.ends
.subckt unused a b
R1 a b {extra}
.ends
"""

SHARED_DECK = """divider through a cell file
.include {cells}
V1 a 0 1
X1 a b half
R2 b 0 1k
.control
op
let half = v(b)
echo "half = $&half"
wrdata {name}.txt v(b)
.endc
.end
"""


def _shared_setup(tmp_path, monkeypatch):
    from bomret import run
    monkeypatch.setattr(run, "SLOTS", tmp_path / "slots")
    monkeypatch.setattr(run, "SHARED", tmp_path / "shared")
    for bench in ("trim", "margin"):
        (tmp_path / bench).mkdir()
    return run


def test_a_shared_deck_runs_once_and_the_second_bench_gets_its_log_and_records(tmp_path, monkeypatch):
    run = _shared_setup(tmp_path, monkeypatch)
    # the two cell files differ only in a cell that the deck does not reach, and in their comment
    (tmp_path / "trim/cells.spice").write_text(CELLS.format(extra="1k"))
    (tmp_path / "margin/cells.spice").write_text("* other\n" + CELLS.format(extra="2k"))
    first = run.ngspice(SHARED_DECK.format(cells=tmp_path / "trim/cells.spice", name="ramp"), tmp_path / "trim",
                        "ramp", shared=True)
    second = run.ngspice(SHARED_DECK.format(cells=tmp_path / "margin/cells.spice", name="ramp"),
                         tmp_path / "margin", "ramp_again", shared=True)
    assert printed(second, "half") == pytest.approx(0.5) and second == first
    assert (tmp_path / "margin/ramp.txt").read_text() == (tmp_path / "trim/ramp.txt").read_text()
    assert str(tmp_path / "margin/cells.spice") in (tmp_path / "margin/ramp_again.sp").read_text()
    assert (tmp_path / "trim/costs.txt").read_text().split()[3] != "peak_mb=0"
    assert (tmp_path / "margin/costs.txt").read_text().split()[:3] == ["ramp_again", "wall_s=0.0", "cpu_s=0.0"]
    assert len(list((tmp_path / "shared").glob("*.lock"))) == 1


def test_a_reached_cell_that_differs_is_run_again(tmp_path, monkeypatch):
    run = _shared_setup(tmp_path, monkeypatch)
    (tmp_path / "trim/cells.spice").write_text(CELLS.format(extra="1k"))
    (tmp_path / "margin/cells.spice").write_text(CELLS.format(extra="1k").replace("R1 a b 1k", "R1 a b 3k", 1))
    first = run.ngspice(SHARED_DECK.format(cells=tmp_path / "trim/cells.spice", name="ramp"), tmp_path / "trim",
                        "ramp", shared=True)
    second = run.ngspice(SHARED_DECK.format(cells=tmp_path / "margin/cells.spice", name="ramp"),
                         tmp_path / "margin", "ramp", shared=True)
    assert printed(first, "half") == pytest.approx(0.5)
    assert printed(second, "half") == pytest.approx(0.25)
    assert len(list((tmp_path / "shared").glob("*.lock"))) == 2


def test_canonical_form_joins_continuations_and_drops_comments_and_unreached_cells(tmp_path):
    from bomret.run import canonical
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt top a\nX1 a inner\n.ends\n.subckt inner a\nR1 a 0\n+ 1k\n.ends\n"
                     ".subckt stray a\nR1 a 0 1\n.ends\n")
    text = canonical(f"title\n* a comment\n.include {cells}\nX0 n top\n", tmp_path / "kit")
    assert text == "title\nX0 n top\n.subckt top a\nX1 a inner\n.ends\n.subckt inner a\nR1 a 0 1k\n.ends\n"


def test_a_kit_file_is_taken_by_its_digest(tmp_path):
    from bomret.run import canonical
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "models.spice").write_text(".param a=1\n")
    before = canonical(f"title\n.lib {kit / 'models.spice'} tt\n", kit)
    (kit / "models.spice").write_text(".param a=2\n")
    after = canonical(f"title\n.lib {kit / 'models.spice'} tt\n", kit)
    assert before.startswith("title\n.kit ") and before.endswith(" tt\n") and before != after


def test_a_failed_shared_run_is_not_kept(tmp_path, monkeypatch):
    run = _shared_setup(tmp_path, monkeypatch)
    (tmp_path / "trim/cells.spice").write_text(CELLS.format(extra="1k"))
    deck = SHARED_DECK.format(cells=tmp_path / "trim/cells.spice", name="ramp").replace(
        "op\n", "op\nmeas op nothing find v(c)\n")
    for bench in ("trim", "margin"):
        with pytest.raises(BenchError):
            run.ngspice(deck, tmp_path / bench, "broken", shared=True)
        assert (tmp_path / bench / "broken.log").exists()
    assert not list((tmp_path / "shared").glob("*/done"))


def test_a_missing_or_relative_include_fails(tmp_path, monkeypatch):
    run = _shared_setup(tmp_path, monkeypatch)
    for path in (tmp_path / "absent.spice", "cells.spice"):
        with pytest.raises(BenchError):
            run.ngspice(SHARED_DECK.format(cells=path, name="ramp"), tmp_path / "trim", "ramp", shared=True)


def test_a_bench_that_asks_while_the_run_goes_on_waits_for_it(tmp_path, monkeypatch):
    import concurrent.futures
    run = _shared_setup(tmp_path, monkeypatch)
    for bench in ("trim", "margin"):
        (tmp_path / bench / "cells.spice").write_text(CELLS.format(extra="1k"))
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        logs = [pool.submit(run.ngspice, SHARED_DECK.format(cells=tmp_path / bench / "cells.spice", name="ramp"),
                            tmp_path / bench, "ramp", shared=True) for bench in ("trim", "margin")]
        logs = [log.result() for log in logs]
    assert logs[0] == logs[1]
    peaks = [(tmp_path / bench / "costs.txt").read_text().split()[3] for bench in ("trim", "margin")]
    assert sorted(peak == "peak_mb=0" for peak in peaks) == [False, True]


@pytest.mark.parametrize("line", [".include a.spice b.spice", ".lib models.lib", "source state.ctl"])
def test_a_file_read_in_a_form_not_understood_fails(tmp_path, line):
    from bomret.run import canonical
    with pytest.raises(BenchError):
        canonical(f"title\n{line}\n", tmp_path / "kit")

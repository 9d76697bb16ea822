import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).parent.parent / "scripts" / "ci_costs.py"
CASES = pathlib.Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("ci_costs", SCRIPT)
ci_costs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ci_costs)


# PROC READERS
def test_cpu_seconds_add_user_and_system_time_after_a_command_with_spaces():
    seconds = ci_costs.cpu_seconds((CASES / "proc_stat.txt").read_text())
    assert seconds == pytest.approx(3000 / ci_costs.CLOCK_TICKS)


def test_a_short_stat_line_fails():
    with pytest.raises(ci_costs.ProcError):
        ci_costs.cpu_seconds((CASES / "proc_stat_short.txt").read_text())


def test_peak_resident_memory_is_the_high_water_mark():
    assert ci_costs.peak_rss_mb((CASES / "proc_status.txt").read_text()) == pytest.approx(2560.0)


def test_a_kernel_thread_has_no_peak_and_a_garbled_status_fails():
    assert ci_costs.peak_rss_mb((CASES / "proc_status_kernel.txt").read_text()) is None
    with pytest.raises(ci_costs.ProcError):
        ci_costs.peak_rss_mb((CASES / "proc_status_garbled.txt").read_text())


def test_memory_in_use_is_total_less_available():
    assert ci_costs.used_mb((CASES / "meminfo.txt").read_text()) == pytest.approx((24680448 - 10000000) / 1024)
    with pytest.raises(ci_costs.ProcError):
        ci_costs.used_mb("MemTotal: 10 kB\n")


# RUN FOLDERS
@pytest.mark.parametrize("cwd, folder", [
    ("/p/build/signoff/bomret/spec/trim/ss_sample_3", "bomret/spec/trim/ss_sample_3"),
    ("/p/build/signoff/bomret/spec/margin/fs_sample_1/pattern0", "bomret/spec/margin/fs_sample_1"),
    ("/p/build/signoff/bomret/spec/wake/ss", "bomret/spec/wake/ss"),
    ("/p/build/signoff/detector/lvs", "detector"),
    ("/p/build/flow", "other"),
    ("/p", "other"),
    ("/tmp/elsewhere", None),
])
def test_processes_are_booked_to_their_run_folder(cwd, folder):
    assert ci_costs.run_folder(cwd, pathlib.Path("/p")) == folder


def test_a_shared_run_is_booked_by_its_deck(tmp_path):
    place = tmp_path / "build/shared/0a1b"
    place.mkdir(parents=True)
    assert ci_costs.run_folder(place, tmp_path) == "shared/deck/0a1b"
    (place / "power.sp").write_text("")
    assert ci_costs.run_folder(place, tmp_path) == "shared/power/0a1b"
    assert ci_costs.bench_of("shared/power/0a1b") == "shared power"
    assert ci_costs.bench_of("bomret/spec/power/ff") == "bomret power"


# TABLE
def rows(peaks):
    return [{"run": f"bomret/spec/trim/tt_sample_{k}", "start_s": "0", "wall_s": "120", "cpu_s": "60",
             "peak_rss_mb": str(peak)} for k, peak in enumerate(peaks)]


@pytest.mark.parametrize("peaks", [[600, 300], [300, 600]])
def test_table_sums_cpu_and_keeps_the_highest_peak_in_either_order(peaks):
    bench = ci_costs.table(rows(peaks) + [{"run": "(all)", "start_s": "0", "wall_s": "9", "cpu_s": "",
                                          "peak_rss_mb": "1"}])["bomret trim"]
    assert bench["runs"] == 2
    assert bench["cpu"] == pytest.approx(2.0)
    assert bench["peak"] == 600
    assert bench["walls"] == [2.0, 2.0]


def test_an_empty_or_garbled_record_fails():
    with pytest.raises(ci_costs.ProcError):
        ci_costs.table([])
    garbled = rows([600])
    garbled[0]["cpu_s"] = "n/a"
    with pytest.raises(ci_costs.ProcError):
        ci_costs.table(garbled)

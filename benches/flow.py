import os
import pathlib
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret.flow_report import FlowReportError, figures   # noqa: E402
from bomret.run import BenchError, run_bench             # noqa: E402

ORDER = ["route_violations", "setup_slack_ns", "hold_slack_ns"]


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set; run this bench through signoff")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    work = folder / "flow"
    log = folder / "flow.log"

    # A fresh WORK_HOME, since the flow's make would keep stages built from an older RTL or config.
    if work.exists():
        shutil.rmtree(work)
    with open(log, "w") as handle:
        result = subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT,
                                stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {used.ru_utime + used.ru_stime:.0f} s of CPU", file=sys.stderr)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise BenchError(f"flow/run.sh exited {result.returncode}; see {log}:\n" + "\n".join(tail))

    try:
        found = figures(work)
    except FlowReportError as error:
        raise BenchError(str(error)) from error
    for name in ORDER:
        value = found[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")


if __name__ == "__main__":
    run_bench("flow", main)

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret.detector_deck import SAVED, SET_BITS, deck, header_gate, kick   # noqa: E402
from bomret.run import environment, ngspice, printed, run_bench   # noqa: E402
from bomret.trip import crossing_times, value_at      # noqa: E402
from bomret.waveform import read_wrdata               # noqa: E402

CODES = (0, 16, 31)
BELOW_TAP = 0.01        # of vdd below the settled tap, so that no evaluation trips and stops the next
EVALUATIONS = 3
PROBED = SAVED + ["v(xdetector.hdr_g)"]

# Header held on with the comparator in reset, for the settled value of the fixed node.
DC_FIXTURE = """\
.param vrun=1.8 code0=0 code1=0 code2=0 code3=0 code4=0
Vdd vdd 0 {vrun}
Vss vss 0 0
Vhigh high 0 {vrun}
Xdrive_power high vss vss vdd vdd power sky130_fd_sc_hd__buf_2
Xdrive_fire vss vss vss vdd vdd fire sky130_fd_sc_hd__buf_2
Xdrive_arm vss vss vss vdd vdd arm sky130_fd_sc_hd__buf_2
Xdrive_shift vss vss vss vdd vdd shift sky130_fd_sc_hd__buf_2
""" + "\n".join(f"Vtrim{k} trim{k}_in 0 {{code{k}*vrun}}\n"
                f"Xdrive_trim{k} trim{k}_in vss vss vdd vdd sel{k} sky130_fd_sc_hd__buf_1" for k in range(5)) + """
Vsense sense_in 0 {0.45*vrun}
Rsense sense_in vgnd 1k
Xdetector vgnd power fire arm shift sel0 sel1 sel2 sel3 sel4 above vdd vss detector
Xload above vss vss vdd vdd above_n sky130_fd_sc_hd__inv_1
"""


def settled_levels(corner):
    lines = ["fixed node with the header held on", f".include {corner['header']}", f".include {corner['netlist']}",
             DC_FIXTURE, ".control", "set num_threads=1",
             f"alterparam vrun = {corner['vdd']}"]
    # The whole ladder current runs through the shorting switch and through the powered units
    # above n93, whose mean drop stands for one unit. The top tree feeds n(186 - code).
    for code in CODES:
        lines += [f"let trial = {code}", SET_BITS, "reset", "op", f"let node{code} = v(xdetector.n93)",
                  f'echo "node{code} = $&node{code}"',
                  f"let short{code} = (v(xdetector.head) - v(xdetector.top)) * {93 - code} / "
                  f"(v(xdetector.n{186 - code}) - v(xdetector.n93))",
                  f'echo "short{code} = $&short{code}"']
    lines += [".endc", ".end", ""]
    log = ngspice("\n".join(lines), corner["dir"], "settled")
    return ({code: printed(log, f"node{code}") for code in CODES},
            max(printed(log, f"short{code}") for code in CODES))


def evaluations(corner, settled):
    vdd = corner["vdd"]
    control = []
    for code in CODES:
        level = settled[code] - BELOW_TAP * vdd
        control += [f"let trial = {code}", SET_BITS, "alterparam testmode = 0", f"alterparam vrun = {vdd}",
                    f"alterparam vstart = {level:.5f}", f"alterparam vstop = {level:.5f}", "reset",
                    f"option temp = {corner['temp']}", f"tran 5n {EVALUATIONS + 0.7}u",
                    f"wrdata code{code}.txt {' '.join(PROBED)}"]
    ngspice(deck("fixed node through three evaluations", corner, ROOT, "\n".join(control), PROBED),
            corner["dir"], "settling")


def main():
    corner = environment()
    vdd = corner["vdd"]
    settled, short = settled_levels(corner)
    print(f"short_ratio = {short:.4f}")
    evaluations(corner, settled)

    worst_error, worst_kick, worst_gate = 0.0, 0.0, 0.0
    for code in CODES:
        wave = read_wrdata(corner["dir"] / f"code{code}.txt", PROBED)
        decisions = crossing_times(wave["time"], wave["v(fire)"], vdd / 2, "rise")
        if len(decisions) != EVALUATIONS:
            raise ValueError(f"code {code}: {len(decisions)} decisions, expected {EVALUATIONS}")
        error = max(abs(value_at(wave["time"], wave["v(xdetector.n93)"], when) - settled[code]) / vdd
                    for when in decisions)
        moved = kick(wave, "v(xdetector.n93)", decisions[-1], vdd)
        print(f"settle_error_code{code}_vdd = {error:.5f}")
        print(f"kick_code{code}_vdd = {moved:.5f}")
        gate = header_gate(wave, decisions[-1], vdd)
        print(f"header_gate_code{code}_vdd = {gate:.4f}")
        worst_error, worst_kick, worst_gate = max(worst_error, error), max(worst_kick, moved), max(worst_gate, gate)
    print(f"settle_error_vdd = {worst_error:.5f}")
    print(f"kick_vdd = {worst_kick:.5f}")
    print(f"header_gate_vdd = {worst_gate:.4f}")


if __name__ == "__main__":
    run_bench("tap_settling", main)

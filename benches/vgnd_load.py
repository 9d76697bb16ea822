import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret.retention_deck import pattern_lines      # noqa: E402
from bomret.run import BenchError, environment, ngspice, printed, run_bench   # noqa: E402

BANK_INPUTS = ([f"row{k}" for k in range(4)] + [f"col{k}" for k in range(4)] + [f"din{k}" for k in range(4)]
               + ["pre_n", "wl_en", "we_en", "sa_en", "footer_on"])
BANK_OUTPUTS = [f"rdata{k}" for k in range(4)] + [f"sa_done{k}" for k in range(4)]
LOW, HIGH = 0.45, 0.55  # of vdd
STEP_NS = 10
CHECK = 0.03


def deck(corner):
    vdd = corner["vdd"]
    ramp = f"PWL(0 {LOW * vdd:.4f} 100n {LOW * vdd:.4f} {100 + STEP_NS}n {HIGH * vdd:.4f} 200n {HIGH * vdd:.4f})"
    lines = [
        "VGND capacitance of the sleeping bank against the detector benches' load",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT}/spice/array.spice",
        f".include {ROOT}/spice/bank.spice",
        ".param inverse=0",
        "",
        "* SUPPLY",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* ASLEEP",
    ]
    lines += [f"Xdrive_{pin} vss vss vss vdd vdd {pin} sky130_fd_sc_hd__buf_2" for pin in BANK_INPUTS]
    lines += [
        "",
        "* VGND STEPPED ACROSS THE TRIP",
        f"Vbank vgnd 0 {ramp}",
        f"Vload load 0 {ramp}",
        "Xbank " + " ".join(BANK_INPUTS + BANK_OUTPUTS) + " vgnd vdd vss bank",
        "Xbank_load load vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22",
        "",
        "* STORED PATTERN",
    ]
    lines += pattern_lines(".ic", str(vdd), bank="xbank")
    slope = (HIGH - LOW) * vdd / (STEP_NS * 1e-9)
    lines += [
        ".options klu",
        ".save i(Vbank) i(Vload)",
        ".control",
        "set num_threads=1",
        "tran 0.5n 200n",
        "meas tran bank_before avg i(Vbank) from=80n to=100n",
        f"meas tran bank_step avg i(Vbank) from=102n to={100 + STEP_NS - 2}n",
        "meas tran bank_after avg i(Vbank) from=180n to=200n",
        f"meas tran load_step avg i(Vload) from=102n to={100 + STEP_NS - 2}n",
        f"let cap_ff = -1e15 * (bank_step - (bank_before + bank_after) / 2) / {slope:.6e}",
        f"let load_ff = -1e15 * load_step / {slope:.6e}",
        "let leak_na = 1e9 * bank_after",
        "let model_ff = 1e15 * @c.xbank_load.c1[capacitance]",
        'echo "cap_ff = $&cap_ff"',
        'echo "load_ff = $&load_ff"',
        'echo "leak_na = $&leak_na"',
        'echo "model_ff = $&model_ff"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    corner = environment()
    log = ngspice(deck(corner), corner["dir"], "vgnd_load")
    cap, load = printed(log, "cap_ff"), printed(log, "load_ff")

    # The same step on the capacitor alone must give back its model value.
    model = printed(log, "model_ff")
    if abs(load / model - 1) > CHECK:
        raise BenchError(f"the step reads {load:.1f} fF on a {model:.1f} fF capacitor")
    print(f"cap_ff = {cap:.1f}")
    print(f"load_ff = {load:.1f}")
    print(f"leak_na = {printed(log, 'leak_na'):.2f}")
    print(f"cap_over_load = {cap / load:.3f}")


if __name__ == "__main__":
    run_bench("vgnd_load", main)

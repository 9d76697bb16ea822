import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from bomret import model_deck as plan                 # noqa: E402
from bomret import model_fit as fit                   # noqa: E402
from bomret.detector_deck import search_code          # noqa: E402
from bomret.run import BenchError, environment, includes, ngspice, printed, run_bench   # noqa: E402

LEVELS = (0.0, 1 / 16, 1 / 8, 1 / 4, 1 / 2, 3 / 4)      # of vsat, where VGND is held for its rise rate
# BOMRET_MODEL_RECORD=1 leaves out the reference and the model run, for the records outside CI.
# BOMRET_MODEL_SEARCH_DIR keeps each corner's search there, since it runs at 1.80 V and 27 C whatever the run.
RECORD = os.environ.get("BOMRET_MODEL_RECORD") == "1"
SEARCH_DIR = os.environ.get("BOMRET_MODEL_SEARCH_DIR")


def search(corner):
    """Trim code and decision delay (s), from the search or from its stored result for this corner."""
    stored = pathlib.Path(SEARCH_DIR) / f"{corner['corner']}.search" if RECORD and SEARCH_DIR else None
    if stored is not None and stored.exists():
        fields = stored.read_text().split()
        if len(fields) != 2:
            raise BenchError(f"{stored} does not hold 'code delay'")
        return int(fields[0]), float(fields[1])
    code, decide = search_code(corner, ROOT, "search")
    if decide is None:
        raise BenchError(f"the search kept no trial (code {code}), so it timed no decision")
    if stored is not None:
        stored.parent.mkdir(parents=True, exist_ok=True)
        stored.write_text(f"{code} {decide!r}\n")
    return code, decide


def main():
    corner = environment()
    folder, vdd = corner["dir"], corner["vdd"]
    blocks = includes(corner, ROOT, plan.BLOCKS)
    state_text = (ROOT / plan.STATE).read_text()
    cells, latches = plan.state_pairs(state_text)
    figures = {}

    # GATED AND AWAKE OPERATING POINTS
    log = plan.check_log(ngspice(plan.deck("bank operating points, gated and awake", blocks,
                                           [".nodeset v(vgnd)={level}"] + plan.start_state(cells, latches),
                                           plan.operating_control(cells, latches, vdd), []),
                                 folder, "operating"), "operating")
    values = {name: printed(log, name) for name in ("vsat", "vsat_current", "vsat_cells", "vsat_latches",
                                                     "ungated", "footer_vgnd", "footer_vgnd_inject",
                                                     "awake_cells", "awake_latches", "turnoff_ns", "v_turnoff",
                                                     "turnoff_cells")}
    for name in ("vsat_latches", "awake_cells", "awake_latches", "turnoff_cells"):
        if values[name] < plan.SPLIT_LIMIT:
            raise BenchError(f"operating point: {name} split by {values[name]:.4f} V only")
    vsat = values["vsat"]
    r_footer = fit.resistance(plan.FOOTER_INJECT, values["footer_vgnd_inject"], values["footer_vgnd"])
    plan.check_gate(values["turnoff_ns"], "turn-off")

    # HELD LEVELS
    runs = [(f"level{k}", share * vsat) for k, share in enumerate(LEVELS)] + [("trip", plan.TRIP_LEVEL * vdd)]
    saved = [".save v(vgnd) i(vbank) i(vforce)", f".include {ROOT / plan.STATE_SAVES}"]
    state = [plan.hold_source()] + plan.start_state(cells, latches)
    log = plan.check_log(ngspice(plan.deck("gated VGND held at each level", blocks, state,
                                           plan.hold_control(runs, ROOT / plan.STATE_CHECK), saved),
                                 folder, "held"), "held")
    values.update({f"{label}_{item}": printed(log, f"{label}_{item}") for label, _ in runs
                   for item in plan.HOLD_ITEMS})
    held = {label: plan.held_rate(values, label) for label, _ in runs[:-1]}
    if values["trip_split"] < plan.SPLIT_LIMIT:
        raise BenchError(f"run trip: a cell or latch ended split by {values['trip_split']:.4f} V only")
    halves = max(disagreement for _, _, _, disagreement in held.values())
    if halves > plan.HALVES_LIMIT:
        raise BenchError(f"the held current moved by {halves:.2f} % between the halves of its window")
    table = [(level, held[label][0]) for label, level in runs[:-1]]
    c_vgnd = values["trip_cap"]
    if c_vgnd <= 0:
        raise BenchError(f"the lift at the trip read a capacitance of {c_vgnd:g} F")

    # TRIP
    code, decide = search(corner)
    offset, resolution = fit.trim_offset(code, vdd)

    params = fit.parameters(table, vdd=vdd, vsat=vsat, r_footer=r_footer, c_vgnd=c_vgnd, offset=offset,
                            decide_ns=decide * 1e9, v_turnoff=values["v_turnoff"])
    fit.write_params(folder / "model.par", params)
    supply = [(level, held[label][2]) for label, level in runs[:-1]] + [(vsat, values["vsat_current"])]
    plan.write_supply(folder / "supply.par", values["ungated"], supply)

    # REFERENCE AND MODEL
    if not RECORD:
        state = [f".include {ROOT / plan.STATE}"]
        log = plan.check_log(ngspice(plan.deck("awake bank gated by footer_on, transistors", blocks, state,
                                               plan.reference_control("reference.txt", vdd),
                                               [".save v(vgnd) v(footer_on)"]),
                                     folder, "reference"), "reference")
        plan.check_gate(printed(log, "gate_ns"), "reference")
        transistors = [printed(log, f"vgnd_{us}us") for us in plan.SAMPLES_US]
        output = plan.run_model(ROOT, folder, "tb_gated")
        model = [printed(output, f"vgnd_{us}us") for us in plan.SAMPLES_US]
        figures["vgnd_error_pct"] = plan.error_pct(model, transistors)
        for us, ours, theirs in zip(plan.SAMPLES_US, model, transistors):
            figures[f"vgnd_{us}us_mv"] = 1e3 * theirs
            figures[f"model_{us}us_mv"] = 1e3 * ours

    # FIGURES
    figures.update({
        "vsat_mv": 1e3 * vsat,
        "vsat_cell_split_mv": 1e3 * values["vsat_cells"],
        "r_footer_ohm": r_footer,
        "turnoff_mv": 1e3 * values["v_turnoff"],
        "c_vgnd_pf": 1e12 * c_vgnd,
        "trim_code": code,
        "offset_mv": 1e3 * offset,
        "offset_resolution_mv": 1e3 * resolution,
        "trip_mv": 1e3 * (fit.tap(code, vdd) + offset),
        "decide_ns": 1e9 * decide,
        "ungated_na": 1e9 * values["ungated"],
        "vsat_na": 1e9 * values["vsat_current"],
        "held_halves_pct": halves,
    })
    for k, (label, level) in enumerate(runs[:-1]):
        rate, cap, current, _ = held[label]
        figures[f"level{k}_mv"] = 1e3 * level
        figures[f"rate{k}_v_per_s"] = rate
        figures[f"cap{k}_pf"] = 1e12 * cap
        figures[f"gated{k}_na"] = 1e9 * current
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model: parameters in {folder / 'model.par'}, supply currents in {folder / 'supply.par'}", file=sys.stderr)


if __name__ == "__main__":
    run_bench("model", main)

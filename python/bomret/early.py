import os

from bomret import power_deck, whole_deck
from bomret.run import includes

# BLOCKS
# test stays low through the stopped-clock and ramp runs, so their logic is the netlist without
# the search's registers, which sit in reset then. The power run reports the logic's current, so
# it keeps the whole netlist.
POWER_BLOCKS = ["build/logic/bomret_logic.spice", "spice/array.spice", "spice/bank.spice"]
STOPPED_BLOCKS = ["build/logic/bomret_logic_use.spice", "spice/array.spice", "spice/bank.spice"]
RAMP_BLOCKS = ["build/logic/bomret_logic_use.spice", "spice/array.spice", "spice/bank.spice",
               "spice/bomret.spice"]
TOP = "spice/bomret.spice"
STOPS = {"high": 1, "low": 0}

# EARLY RUNS
# Sign-off starts benches in the order of the rows, so these benches would start their 15- to
# 25-minute runs after the trim and margin runs, at the end of CI. The retention bench, which starts
# first, runs the ones due at its corner as shared runs, and each bench later reads its own.
# The corners follow each bench's rows. A corner left out here only starts later.
DUE = {"power": ("tt", "ff"), "eval_clk_stopped": ("ff",), "sense_ramp": ("tt", "ss", "ff", "sf", "fs")}


def stopped_gate():
    """20 us in CI, the specification's gating window. BOMRET_GATED_US sets a longer one outside CI.

    At ff the VGND reservoir keeps VGND below the trip for about 36 us, so the loss while valid
    reads 1 only shows with a longer gate (120 us).
    """
    return float(os.environ.get("BOMRET_GATED_US", "20")) * 1e-6


def power(corner, root, code):
    """((sleep_at, stop), [(deck, name)]): the power run with `code` held."""
    blocks = includes(corner, root, POWER_BLOCKS)
    steps, sleep_at, stop = power_deck.schedule(
        code, power_deck.GATED_AT.get(corner["process"], power_deck.GATED))
    return (sleep_at, stop), [(power_deck.deck(steps, stop, blocks, (root / TOP).read_text(), "power.txt"), "power")]


def stopped(corner, root, code):
    """({stop: (schedule, moments)}, [(deck, name)]): eval_clk stopped high and low while asleep."""
    blocks = includes(corner, root, STOPPED_BLOCKS)
    plans = {name: whole_deck.stopped_schedule(code, level, stopped_gate()) for name, level in STOPS.items()}
    return plans, [(whole_deck.stopped_deck(schedule, moments, blocks, (root / TOP).read_text(),
                                            f"stopped_{name}.txt"), f"stopped_{name}")
                   for name, (schedule, moments) in plans.items()]


def ramp(corner, root, code):
    """((schedule, moments), [(deck, name)]): the sense pin ramped by the tester while asleep."""
    blocks = includes(corner, root, RAMP_BLOCKS)
    schedule, moments = whole_deck.ramp_schedule(code)
    return (schedule, moments), [(whole_deck.ramp_deck(schedule, moments, blocks, "sense_ramp.txt"), "sense_ramp")]


BUILDERS = {"power": power, "eval_clk_stopped": stopped, "sense_ramp": ramp}


def due(corner, root, code):
    """[(deck, name)] of every run above that is due at this corner, and none for a mismatch sample."""
    if corner["seed"]:
        return []
    return [run for bench, corners in DUE.items() if corner["corner"] in corners
            for run in BUILDERS[bench](corner, root, code)[1]]

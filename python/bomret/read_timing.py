"""Read timing of the whole macro: each sense amplifier's split against the precharge start and the column change."""

import bisect

from bomret import retention_deck as plan
from bomret.trip import crossing_times, value_at
from bomret.waveform import WaveformError

AMPS = 4
WORDS_A_ROW = 4         # addr[1:0] picks the column of each amplifier's 4:1 mux
WORST_ROW = 0           # every other cell of its column holds the other value
MAX_STEP = 0.5e-9       # bounds the time step between edges; ngspice's truncation error control sets it at edges
TAIL = 11e-9            # the run ends this long after the last clk edge, past the window of the last read
STARTED = 1e-9          # the cells are checked from here to the first access, after the start from .ic

# Read, write, read: row, column (addr[1:0]) and, for a write, the word written.
# The column changes after every read. Row 0 is read in each column, so that each
# amplifier reads both values with its bitline leakage at its worst. Cycle 4 writes
# the other value of what cycle 5 reads in the same column, so that the precharge
# after a write has to restore the bitline that the read then needs high; cycle 7
# flips a word that cycle 8 reads back.
OPERATIONS = [
    ("read", 0, 0, None),
    ("read", 0, 1, None),
    ("read", 0, 2, None),
    ("write", 5, 3, 0b1010),
    ("read", 0, 3, None),
    ("read", 9, 0, None),
    ("write", 12, 1, 0b0101),
    ("read", 12, 1, None),
    ("read", 15, 2, None),
    ("read", 0, 3, None),
    ("read", 0, 0, None),
    ("read", 15, 1, None),
]
AFTER = 2               # idle column after the last read, so the column change follows it too

# Bank nodes, as the bank's pins and the amplifiers see them.
CLOCK = "v(clk)"
SA_EN = "v(xdut.sa_en)"
PRE_N = "v(xdut.pre_n)"


def col(k):
    return f"v(xdut.col{k})"


def done(k):
    return f"v(xdut.sa_done{k})"


def dl(k):
    return f"v(xdut.xbank.dl{k})"


def dlb(k):
    return f"v(xdut.xbank.dlb{k})"


def out(k, side):
    return f"v(xdut.xbank.xsense{k}.out_{side})"


def rdata(k):
    return f"v(rdata{k})"


CHECKS = ["start_errors", "end_errors"]
WAVE = ([CLOCK, SA_EN, PRE_N] + [col(k) for k in range(WORDS_A_ROW)]
        + [name for k in range(AMPS) for name in (done(k), dl(k), dlb(k), out(k, "a"), out(k, "b"), rdata(k))])


# PATTERN

def stored(row, column):
    """Bit a cell starts with: row 0 alternates along the row, and each other row is its inverse.

    Reading row 0 thus finds the other 15 cells of its column holding the other
    value, whose pass gates leak onto the bitline that must stay high. Column
    4k + c (amplifier k, mux input c) of row 0 holds (k + c) mod 2, so the words
    of row 0 read 0b1010 at even columns and 0b0101 at odd ones.
    """
    amp, column_in_mux = divmod(column, WORDS_A_ROW)
    bit = (amp + column_in_mux) % 2
    return bit if row == WORST_ROW else 1 - bit


def word(contents, row, column_in_mux):
    """Word at (row, addr[1:0]) of `contents`: bit k from amplifier k's column 4k + c."""
    return sum(contents[row][WORDS_A_ROW * k + column_in_mux] << k for k in range(AMPS))


def pattern_lines(supply="vdd", bank="xdut.xbank"):
    """One .ic line a cell, holding the pattern of `stored`."""
    lines = []
    for row in range(plan.ROWS):
        for column in range(plan.COLUMNS):
            high, low = ("q", "qb") if stored(row, column) else ("qb", "q")
            lines.append(f".ic {plan.cell_node(row, column, high, bank)}={{{supply}}} "
                         f"{plan.cell_node(row, column, low, bank)}=0")
    return lines


# SCHEDULE

class Read:
    def __init__(self, edge, row, column, expected, next_column, after_write):
        self.edge = edge                    # source time of the rising clk edge that starts the access
        self.row = row
        self.column = column                # addr[1:0]
        self.expected = expected            # word the cells hold
        self.next_column = next_column      # addr[1:0] registered at the next edge
        self.after_write = after_write      # the cycle before wrote the same column


class Burst:
    def __init__(self, steps, reads, contents, first_access):
        self.steps = steps                  # the Schedule of every pin
        self.reads = reads
        self.contents = contents            # bits of the cells after the last write, [row][column]
        self.first_access = first_access    # source time of the first access edge


def schedule(code, operations=OPERATIONS, after=AFTER):
    """Reset, then one access a cycle as `operations` lists, then an idle cycle at column `after`.

    The reset is one clk edge with rst_n low, which is enough since rst_n is
    low from the start, and rst_n rises a quarter period after it. sleep stays
    low, so no access meets the edge that samples sleep low. Returns a Burst.
    """
    contents = [[stored(row, column) for column in range(plan.COLUMNS)] for row in range(plan.ROWS)]
    steps = plan.Schedule(code)
    steps.cycle()
    steps.set("rst_n", 1, steps.time + plan.PERIOD / 4)
    reads = []
    edges = []
    previous = None
    for number, (kind, row, column, data) in enumerate(operations):
        address = WORDS_A_ROW * row + column
        if kind == "write":
            edges.append(steps.word(address, data, rst_n=1, en=1, we=1))
            for k in range(AMPS):
                contents[row][WORDS_A_ROW * k + column] = (data >> k) & 1
        elif kind == "read":
            edge = steps.word(address, rst_n=1, en=1)
            edges.append(edge)
            following = operations[number + 1][2] if number + 1 < len(operations) else after
            wrote_here = previous is not None and previous[0] == "write" and previous[2] == column
            reads.append(Read(edge, row, column, word(contents, row, column), following, wrote_here))
        else:
            raise ValueError(f"unknown operation {kind!r}")
        previous = (kind, row, column, data)
    steps.word(after, rst_n=1)
    return Burst(steps, reads, contents, min(edges))


# DECK

def state_lines(name, bits):
    """Control lines that count, at every time point, cells whose q - qb disagrees with `bits[row][column]`."""
    return plan.count_lines(name, bits)


def deck(steps, contents, includes, wave_file):
    """The macro from the pattern through `steps`, writing WAVE and the cell checks to `wave_file`.

    The run starts from the .ic values with uic: the operating point with an
    .ic on every cell took about 70 s of a 150 s run, and gave the same figures
    to four digits. The other nodes start at 0 V and settle in the reset cycle,
    with the flops held reset; `start_errors` shows that no cell moved there.
    """
    stop = steps.time + TAIL
    initial = [[stored(row, column) for column in range(plan.COLUMNS)] for row in range(plan.ROWS)]
    cells = " ".join(plan.cell_node(row, column, side) for row in range(plan.ROWS)
                     for column in range(plan.COLUMNS) for side in ("q", "qb"))
    lines = ["read timing of the whole macro: each amplifier's split against precharge and column change"]
    lines += plan.circuit(steps, includes)
    lines += [
        "* STORED PATTERN",
        "* Every cell starts in the pattern, and the read latches start set, so that none starts at its midpoint.",
        ".ic " + " ".join(f"v(rdata{k})=0 v(xdut.xbank.xsense{k}.rdata_n)={{vdd}}" for k in range(AMPS)),
    ]
    lines += pattern_lines()
    lines += [
        "",
        ".options klu",
        ".save " + " ".join(WAVE),
        ".save " + cells,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 100p {stop * 1e9:.3f}n 0 {MAX_STEP * 1e12:.0f}p uic",
        "",
        "* CELL CHECKS",
        "* start_errors: cells off the starting pattern; end_errors: cells off the contents after the writes",
    ]
    lines += state_lines("start_errors", initial)
    lines += state_lines("end_errors", contents)
    lines += [
        f"wrdata {wave_file} " + " ".join(WAVE + CHECKS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# MEASUREMENT

def first(time, signal, level, edge, after, before):
    """First crossing of `level` in direction `edge` inside (after, before), or None."""
    for when in crossing_times(time, signal, level, edge, after=after):
        return when if when < before else None
    return None


def window(wave, start, end):
    """The samples of every column from the last at or before `start` to the first at or after `end`."""
    time = wave["time"]
    low = max(bisect.bisect_right(time, start) - 1, 0)
    high = min(bisect.bisect_left(time, end) + 1, len(time))
    return {name: values[low:high] for name, values in wave.items()}


def bit(value, k):
    return (value >> k) & 1


def time_read(wave, read, vdd, period=plan.PERIOD):
    """Timing of one read, one entry an amplifier.

    The split of an amplifier is its sa_done rising through vdd/2: the logic
    starts the precharge from the AND of the four sa_done, so sa_done is the
    decision the circuit acts on, and it rises only once the output pair has
    split past the input threshold of the done NAND, after the pair is vdd/2
    apart (the `pair_lead` of each entry shows by how much).

    The deadline is the earlier of the bank's pre_n falling and the col line of
    the next address rising. A split missing before the end of the window (half
    a period into the next cycle) counts at the window's end.
    """
    half = vdd / 2
    window_end = read.edge + 1.5 * period
    if window_end > wave["time"][-1]:
        raise WaveformError(f"the record ends before the read at {read.edge:g} s is timed")
    wave = window(wave, read.edge, window_end)
    time = wave["time"]
    if read.next_column == read.column:
        raise ValueError(f"the read at {read.edge:g} s is not followed by a column change")

    enable = first(time, wave[SA_EN], half, "rise", read.edge, read.edge + period)
    if enable is None:
        raise WaveformError(f"sa_en never rises in the read at {read.edge:g} s")
    precharge = first(time, wave[PRE_N], half, "fall", read.edge + period / 4, window_end)
    change = first(time, wave[col(read.next_column)], half, "rise", read.edge + period / 2, window_end)
    if change is None:
        raise WaveformError(f"col{read.next_column} never rises after the read at {read.edge:g} s")
    deadline = change if precharge is None else min(precharge, change)

    amps = []
    for k in range(AMPS):
        split = first(time, wave[done(k)], half, "rise", enable, window_end)
        pair = None
        for side, other in (("a", "b"), ("b", "a")):
            gap = [x - y for x, y in zip(wave[out(k, other)], wave[out(k, side)])]
            when = first(time, gap, half, "rise", enable, window_end)
            if when is not None and (pair is None or when < pair):
                pair = when
        sign = 1 if bit(read.expected, k) else -1
        differential = sign * (value_at(time, wave[dl(k)], enable) - value_at(time, wave[dlb(k)], enable))
        decided = window_end if split is None else split
        amps.append({
            "amp": k,
            "split": split,
            "sense_delay": decided - enable,
            "precharge_margin": None if precharge is None else precharge - decided,
            "column_margin": change - decided,
            "margin": deadline - decided,
            "pair_lead": None if split is None or pair is None else split - pair,
            "differential": differential,
        })
    return {"enable": enable, "precharge": precharge, "change": change, "amps": amps}


def word_read(wave, read, vdd, period=plan.PERIOD):
    """Word on rdata just ahead of the edge that ends the access."""
    when = read.edge + period - plan.READ_BEFORE_EDGE
    return sum((value_at(wave["time"], wave[rdata(k)], when) > vdd / 2) << k for k in range(AMPS))


def cell_errors(wave, first_access):
    """Cells off the pattern at any time from STARTED to the first access, plus cells off the contents at the end."""
    time = wave["time"]
    before = [count for when, count in zip(time, wave["start_errors"]) if STARTED <= when <= first_access]
    if not before:
        raise WaveformError("the record holds no sample ahead of the first access")
    return round(max(before) + wave["end_errors"][-1])


def figures(wave, reads, vdd, period=plan.PERIOD, first_access=None):
    """Worst figures over every read and amplifier, and the cell check if `first_access` is given."""
    if not reads:
        raise ValueError("no reads to time")
    timed = [time_read(wave, read, vdd, period) for read in reads]
    amps = [amp for one in timed for amp in one["amps"]]
    precharge = [amp["precharge_margin"] for amp in amps if amp["precharge_margin"] is not None]
    leads = [amp["pair_lead"] for amp in amps if amp["pair_lead"] is not None]
    result = {
        "split_margin_ns": 1e9 * min(amp["margin"] for amp in amps),
        "column_margin_ns": 1e9 * min(amp["column_margin"] for amp in amps),
        "sense_delay_ns": 1e9 * max(amp["sense_delay"] for amp in amps),
        "dataline_split_mv": 1e3 * min(amp["differential"] for amp in amps),
        "read_errors": sum(word_read(wave, read, vdd, period) != read.expected for read in reads),
        "splits_missing": sum(amp["split"] is None for amp in amps),
        "precharge_missing": sum(one["precharge"] is None for one in timed),
        "reads": len(reads),
    }
    if first_access is not None:
        result["cell_errors"] = cell_errors(wave, first_access)
    if precharge:
        result["precharge_margin_ns"] = 1e9 * min(precharge)
    if leads:
        result["pair_lead_ns"] = 1e9 * min(leads)
    return result

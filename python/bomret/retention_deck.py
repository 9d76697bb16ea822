import math

PERIOD = 20e-9
EDGE = 100e-12
GATED = 20e-6
EVAL_PERIOD = 1e-6
EVAL_LEAD = 5e-9        # eval_clk rises this long before the edge that samples sleep
READ_BEFORE_EDGE = 0.5e-9
MAX_STEP = 10e-9          # through gating too, see the retention entry of the design notes

PINS = ["clk", "rst_n", "en", "we"] + [f"addr{k}" for k in range(6)] + [f"wdata{k}" for k in range(4)] \
    + ["sleep", "validate", "eval_clk"] + [f"trim{k}" for k in range(5)] + ["test"]
OUTPUTS = [f"rdata{k}" for k in range(4)] + ["valid"] + [f"code{k}" for k in range(5)] + ["done"]
PORTS = (["clk", "rst_n", "en", "we"] + [f"addr{k}" for k in range(6)] + [f"wdata{k}" for k in range(4)]
         + [f"rdata{k}" for k in range(4)] + ["sleep", "validate", "eval_clk", "valid"]
         + [f"trim{k}" for k in range(5)] + ["test"] + [f"code{k}" for k in range(5)]
         + ["done", "sense", "vdd", "vss"])
ROWS = COLUMNS = 16


def checkerboard(word, inverse):
    row, column = divmod(word, 4)
    return 15 if stored(row, column, inverse) else 0


class Schedule:
    def __init__(self, code):
        """Pins from time zero, with `code` held on trim, the code that the die's own search returned."""
        if not 0 <= code < 32:
            raise ValueError(f"trim code {code} lies outside 0 to 31")
        self.time = 0.0
        self.levels = {pin: [(0.0, 0)] for pin in PINS}
        self.reads = []
        self.gates = []
        for k in range(5):
            self.levels[f"trim{k}"] = [(0.0, (code >> k) & 1)]

    def set(self, pin, value, when):
        if self.levels[pin][-1][1] != value:
            self.levels[pin].append((when, value))

    def cycle(self, **inputs):
        """One clk period: inputs change at the falling edge ahead of the rising edge."""
        setup = self.time + PERIOD / 2
        for pin in PINS:
            if pin in ("clk", "eval_clk") or pin.startswith("trim"):
                continue
            self.set(pin, inputs.get(pin, 0), setup)
        rise = self.time + PERIOD
        self.set("clk", 1, rise)
        self.set("clk", 0, rise + PERIOD / 2)
        self.time = rise
        return rise

    def word(self, address, data=0, **inputs):
        bits = {f"addr{k}": (address >> k) & 1 for k in range(6)}
        bits.update({f"wdata{k}": (data >> k) & 1 for k in range(4)})
        bits.update(inputs)
        return self.cycle(**bits)

    def reset(self):
        self.cycle()
        self.cycle()
        self.set("rst_n", 1, self.time + PERIOD / 4)
        self.cycle(rst_n=1)

    def gate(self, duration):
        """Asleep with clk parked low for `duration`.

        The evaluation clock rises just before the edge that samples sleep, the
        latest phase, so the synchroniser arms the detector one period later
        than at any other phase.
        """
        self.cycle(rst_n=1, validate=1)
        sample = self.cycle(rst_n=1, sleep=1)
        start = self.time + PERIOD
        for pin in PINS:
            if pin not in ("clk", "eval_clk", "sleep", "rst_n") and not pin.startswith("trim"):
                self.set(pin, 0, start - PERIOD / 2)
        end = start + duration
        edge = sample - EVAL_LEAD
        while edge < end:
            self.set("eval_clk", 1, edge)
            self.set("eval_clk", 0, min(edge + EVAL_PERIOD / 2, end))
            edge += EVAL_PERIOD
        self.set("sleep", 0, end)
        self.time = end
        self.gates.append((start, end))
        return start


def full(gates, code):
    """For each (inverse, seconds) of `gates`, the checkerboard (inverse 0) or its inverse written,
    gated for that long, woken and read."""
    schedule = Schedule(code)
    schedule.reset()
    for inverse, duration in gates:
        for address in range(64):
            schedule.word(address, checkerboard(address, inverse), rst_n=1, en=1, we=1)
        schedule.gate(duration)
        schedule.cycle(rst_n=1)
        schedule.cycle(rst_n=1)
        for address in range(64):
            edge = schedule.word(address, rst_n=1, en=1)
            schedule.reads.append((edge + PERIOD - READ_BEFORE_EDGE, checkerboard(address, inverse)))
        schedule.cycle(rst_n=1)
    schedule.cycle(rst_n=1)
    return schedule


def pwl(levels):
    points = ["0 {vdd}" if levels[0][1] else "0 0"]
    for when, value in levels[1:]:
        level = "{vdd}" if value else "0"
        before = "0" if value else "{vdd}"
        points.append(f"{when * 1e9:.3f}n {before} {(when + EDGE) * 1e9:.3f}n {level}")
    return " ".join(points)


def circuit(schedule, includes, wake_on_trip=False):
    lines = [f".include {path}" for path in includes]
    lines += [
        "",
        "* SUPPLY",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* PINS",
        "* Every pin is driven by a buffer from an edge source, as a standard cell would drive it.",
    ]
    chip = ("sleep", "clk") if wake_on_trip else ()
    for pin in PINS:
        source = f"{pin}_plan" if pin in chip else f"{pin}_in"
        lines.append(f"V{pin} {source} 0 PWL({pwl(schedule.levels[pin])})")
        lines.append(f"Xdrive_{pin} {pin}_in vss vss vdd vdd {pin} sky130_fd_sc_hd__buf_2")
    if wake_on_trip:
        # The window opens half a period after the edge that samples sleep, once valid has settled.
        window = [(0.0, 0)]
        for start, end in schedule.gates:
            window += [(start - PERIOD / 2, 1), (end, 0)]
        lines += [
            "",
            "* CHIP WAKE",
            "* The chip wakes the bank once valid falls while it is gated: sleep drops at once and",
            "* clk runs on the 50 MHz grid until the footer is on again.",
            f"Vwindow window 0 PWL({pwl(window)})",
            "* Steps are smoothed over about 10 mV to keep the solver's steps reasonable. The free",
            "* clock is a function of time, so it sets no breakpoints while the bank is gated.",
            "Bwake wake 0 V = (1 + tanh((v(window) - {vdd}/2) / 0.01)) * (1 + tanh(({vdd}/2 - v(valid)) / 0.01)) / 4",
            "Bsleep sleep_in 0 V = v(sleep_plan) * (1 - v(wake))",
            f"Bclk clk_in 0 V = max(v(clk_plan), {{vdd}} * (1 + tanh(sin({2 * math.pi / PERIOD:.6e} * time) / 0.02)) / 2 "
            "* v(wake) * (1 + tanh(({vdd}/2 - v(xdut.footer_on)) / 0.01)) / 2)",
        ]
    lines += ["", "* LOADS"]
    for pin in OUTPUTS:
        lines.append(f"Xload_{pin} {pin} vss vss vdd vdd {pin}_n sky130_fd_sc_hd__inv_1")
    lines += ["", "* MACRO", f"Xdut {' '.join(PORTS)} bomret", ""]
    return lines


def cell_node(row, column, side, bank="xdut.xbank"):
    return f"v({bank}.xarray.xcell_{row}_{column}.{side})"


def stored(row, column, inverse):
    """Bit held by a cell in the physical checkerboard, or its inverse."""
    return (row + column + inverse) % 2


def pattern_bits(inverse):
    """Bit of every cell, a list a row, in the checkerboard or its inverse."""
    return [[stored(row, column, inverse) for column in range(COLUMNS)] for row in range(ROWS)]


def count_lines(name, bits, threshold=0, bank="xdut.xbank"):
    """Control lines that set `name` to the number of cells, at every time point, whose q - qb
    toward bits[row][column] is under `threshold`, one line a row."""
    lines = []
    for row in range(ROWS):
        terms = []
        for column in range(COLUMNS):
            high, low = ("q", "qb") if bits[row][column] else ("qb", "q")
            terms.append(f"((v({bank}.xarray.xcell_{row}_{column}.{high}) - "
                         f"v({bank}.xarray.xcell_{row}_{column}.{low})) lt {threshold})")
        start = "" if row == 0 else f"{name} + "
        lines.append(f"let {name} = {start}{' + '.join(terms)}")
    return lines

def pattern_lines(directive, supply, bank="xdut.xbank"):
    """One .ic or .nodeset line a cell, holding the checkerboard or, with the parameter inverse=1, its inverse."""
    lines = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            one = f"{{{supply}*inverse}}" if stored(row, column, 0) == 0 else f"{{{supply}*(1-inverse)}}"
            zero = f"{{{supply}*(1-inverse)}}" if stored(row, column, 0) == 0 else f"{{{supply}*inverse}}"
            lines.append(f"{directive} {cell_node(row, column, 'q', bank)}={one} "
                         f"{cell_node(row, column, 'qb', bank)}={zero}")
    return lines


def full_deck(schedule, includes):
    lines = ["retention of a stored pattern through gating"] + circuit(schedule, includes, wake_on_trip=True)
    stop = schedule.time + PERIOD
    lines += [
        ".options klu",
        ".save v(vdd) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(valid) v(sense) v(xdut.footer_on)",
        ".control",
        "set num_threads=1",
        f"tran 10n {stop * 1e9:.1f}n 0 {MAX_STEP * 1e9:g}n",
        "",
        "* READ BACK",
        "meas tran supply find v(vdd) at=10n",
        "let half = supply / 2",
        f"compose read_time values {' '.join(f'{when:.6e}' for when, _ in schedule.reads)}",
        f"compose expected values {' '.join(str(value) for _, value in schedule.reads)}",
        "let bit_errors = 0",
        "let k = 0",
        f"while k lt {len(schedule.reads)}",
        "  let when = read_time[k]",
        "  let word = expected[k]",
        "  meas tran level0 find v(rdata0) at=$&when",
        "  meas tran level1 find v(rdata1) at=$&when",
        "  meas tran level2 find v(rdata2) at=$&when",
        "  meas tran level3 find v(rdata3) at=$&when",
        "  let ones = (level0 gt half) + (level1 gt half) + (level2 gt half) + (level3 gt half)",
        "  if word gt 0",
        "    let bit_errors = bit_errors + 4 - ones",
        "  else",
        "    let bit_errors = bit_errors + ones",
        "  end",
        "  let k = k + 1",
        "end",
        "",
        "* GATED INTERVALS",
        "* Gated time runs from the edge that samples sleep to the footer turning on again.",
        "let valid_fell = 0",
        f"let gated_us = {GATED * 1e6:g}",
        "let sense_wake_mv = 0",
    ]
    for number, (start, end) in enumerate(schedule.gates):
        sample = start - PERIOD
        lines += [
            f"meas tran wake{number} when v(xdut.footer_on)=$&half rise=1 td={sample * 1e9 + 1:.3f}n",
            f"meas tran sense_wake{number} find v(sense) at=$&wake{number}",
            f"let gated = 1e6 * (wake{number} - {sample:.6e})",
            "if gated lt gated_us",
            "  let gated_us = gated",
            "end",
            f"if 1000 * sense_wake{number} gt sense_wake_mv",
            f"  let sense_wake_mv = 1000 * sense_wake{number}",
            "end",
            f"meas tran valid_wake{number} find v(valid) at={(end - 10e-9) * 1e9:.3f}n",
            f"if valid_wake{number} lt half",
            "  let valid_fell = valid_fell + 1",
            f"  meas tran fall{number} when v(valid)=$&half fall=1 td={sample * 1e9:.3f}n",
            f"  let trip_us = 1e6 * (fall{number} - {sample:.6e})",
            '  echo "trip_us = $&trip_us"',
            "end",
        ]
    lines += [
        'echo "bit_errors = $&bit_errors"',
        'echo "sense_wake_mv = $&sense_wake_mv"',
        'echo "valid_fell = $&valid_fell"',
        'echo "gated_us = $&gated_us"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)

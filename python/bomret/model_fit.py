import math

SCALARS = ("vdd", "vsat", "r_footer", "c_vgnd", "offset", "decide_ns", "v_turnoff")
MIN_LEVELS = 3
MAX_LEVELS = 16         # the model's table size
SEARCH_VDD = 1.80
SEARCH_TARGET = 0.50    # of vdd, where the test-mode search aims
TEST_WINDOW = 156       # ladder units powered with the test unit in
TAP_BASE = 62           # units from the bottom of the window to tap 0


class ModelError(ValueError):
    pass


def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{what} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise ModelError(f"{what} is not finite: {value!r}")
    return number


# RATE TABLE

def rate_table(levels, rates, vsat):
    """(level, rate) pairs in rising order, from levels (V) and the rise rates (V/s) timed there.

    The table is passed to the model as measured, and the model interpolates it.
    Pairs given out of order are sorted. Fewer than three levels, a level without
    its rate, a rate that is not positive, two equal levels or a level at or above
    vsat raise ModelError.
    """
    levels, rates = list(levels), list(rates)
    if len(levels) != len(rates):
        raise ModelError(f"{len(levels)} levels against {len(rates)} rates")
    if len(levels) < MIN_LEVELS:
        raise ModelError(f"{len(levels)} rate levels, {MIN_LEVELS} or more needed")
    if len(levels) > MAX_LEVELS:
        raise ModelError(f"{len(levels)} rate levels, the model holds {MAX_LEVELS}")
    vsat = _number(vsat, "vsat")
    pairs = []
    for level, rate in zip(levels, rates):
        level, rate = _number(level, "level"), _number(rate, f"rate at {level}")
        if rate <= 0:
            raise ModelError(f"rate {rate:g} V/s at {level:g} V is not positive")
        if level >= vsat:
            raise ModelError(f"level {level:g} V is not below vsat {vsat:g} V")
        pairs.append((level, rate))
    pairs.sort()
    for (lower, _), (upper, _) in zip(pairs, pairs[1:]):
        if upper <= lower:
            raise ModelError(f"level {lower:g} V given twice")
    return pairs


# MEASURED QUANTITIES

def capacitance(inject, rate_with, rate_without):
    """VGND capacitance (F) from the rise rate with and without a known current `inject` (A) into VGND."""
    gained = rate_with - rate_without
    if inject <= 0 or gained <= 0:
        raise ModelError(f"{inject:g} A into VGND raised the rate by {gained:g} V/s")
    return inject / gained


def resistance(inject, vgnd_with, vgnd_without):
    """Footer on resistance (ohm) from VGND with and without a known current `inject` (A) through it."""
    lifted = vgnd_with - vgnd_without
    if inject <= 0 or lifted <= 0:
        raise ModelError(f"{inject:g} A through the footer lifted VGND by {lifted:g} V")
    return lifted / inject


def trim_offset(code, vdd):
    """Offset of the trip from the nominal tap (V) at `vdd`, and its resolution (half a step).

    The search kept the last trial whose test-mode tap sat below half of 1.80 V,
    so the trip lies between the test-mode taps of `code` and `code + 1`; the
    midpoint is taken, scaled from 1.80 V to `vdd`.
    """
    if not 0 <= code <= 31 or int(code) != code:
        raise ModelError(f"trim code {code!r} is outside 0 to 31")
    step = SEARCH_VDD / TEST_WINDOW
    midpoint = (TAP_BASE + code + 0.5) * step
    scale = vdd / SEARCH_VDD
    return (SEARCH_TARGET * SEARCH_VDD - midpoint) * scale, step / 2 * scale


def tap(code, vdd, test_unit=False):
    """Nominal tap (V) of `code` with 155 units powered, or 156 with the test unit."""
    return vdd * (TAP_BASE + code) / (TEST_WINDOW if test_unit else TEST_WINDOW - 1)


# PARAMETER FILE

def parameters(table, **scalars):
    """The model's parameters: the seven scalars by name and the rate table."""
    missing = [name for name in SCALARS if name not in scalars]
    unknown = [name for name in scalars if name not in SCALARS]
    if missing or unknown:
        raise ModelError(f"parameters missing: {missing}, unknown: {unknown}")
    params = {name: _number(scalars[name], name) for name in SCALARS}
    for name in ("vdd", "vsat", "r_footer", "c_vgnd"):
        if params[name] <= 0:
            raise ModelError(f"{name} = {params[name]:g} is not positive")
    if params["decide_ns"] < 0:
        raise ModelError(f"decide_ns = {params['decide_ns']:g} is negative")
    if abs(params["v_turnoff"]) >= params["vsat"]:
        raise ModelError(f"v_turnoff = {params['v_turnoff']:g} V is as large as vsat")
    levels, rates = zip(*table) if table else ((), ())
    params["table"] = rate_table(levels, rates, params["vsat"])
    return params


def write_params(path, params):
    lines = [f"{name} {params[name]:.9g}" for name in SCALARS]
    lines += [f"level {level:.9g} {rate:.9g}" for level, rate in params["table"]]
    path.write_text("\n".join(lines) + "\n")


def read_params(path):
    """Parameters from a file that write_params wrote; any line that is not `name value` or `level V RATE` raises."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    scalars, table = {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if fields[0] == "level" and len(fields) == 3:
            table.append((_number(fields[1], where), _number(fields[2], where)))
        elif fields[0] in SCALARS and len(fields) == 2:
            if fields[0] in scalars:
                raise ModelError(f"{where}: {fields[0]} given twice")
            scalars[fields[0]] = _number(fields[1], where)
        else:
            raise ModelError(f"{where}: cannot read '{line.strip()}'")

    # The model rejects a file whose levels do not rise, so it is not sorted here.
    for (lower, _), (upper, _) in zip(table, table[1:]):
        if upper <= lower:
            raise ModelError(f"{path}: level {upper:g} V follows {lower:g} V")
    return parameters(table, **scalars)

import math


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column lists keyed by the header names, restricted to
    `names` plus the scale. A missing file, a missing column, a non-numeric
    value, a non-finite value or a scale that does not increase raises
    WaveformError.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read waveform {path}: {error}") from error
    if len(lines) < 3:
        raise WaveformError(f"waveform {path} has fewer than two samples")

    header = [name.lower() for name in lines[0]]
    wanted = [header[0]] + [name.lower() for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise WaveformError(f"waveform {path} has no column {', '.join(missing)}")

    columns = {name: [] for name in wanted}
    index = {name: header.index(name) for name in wanted}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        for name in wanted:
            try:
                value = float(fields[index[name]])
            except ValueError as error:
                raise WaveformError(f"{path}:{number}: not a number: {fields[index[name]]}") from error
            if not math.isfinite(value):
                raise WaveformError(f"{path}:{number}: non-finite value")
            columns[name].append(value)

    scale = columns[header[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise WaveformError(f"waveform {path}: time does not increase")
    columns["time"] = scale
    return columns

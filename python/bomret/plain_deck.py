import re

from bomret.run import BenchError

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def plain_deck(text, corner, root, cells=(), params=None):
    """A plain deck for a command bench: the corner's header and cell netlist first, the deck's
    includes of the listed `cells` left out (the netlist holds them), its other includes made
    absolute from `root`, and each `.param NAME=VALUE` line named in `params` set to its value."""
    lines = text.splitlines()
    if not lines:
        raise BenchError("the deck is empty")
    body = []
    for line in lines[1:]:
        found = re.fullmatch(r"\.include\s+(\S+)\s*", line, re.IGNORECASE)
        if found and found.group(1) in cells:
            continue
        if found and not found.group(1).startswith("/"):
            line = f".include {root / found.group(1)}"
        body.append(line)
    for name, value in (params or {}).items():
        matches = [k for k, line in enumerate(body) if re.fullmatch(rf"\.param {name}=\S+", line)]
        if len(matches) != 1:
            raise BenchError(f"the deck has no single '.param {name}=' line")
        body[matches[0]] = f".param {name}={value}"
    header = [f".include {corner['header']}", f".include {corner['netlist']}"]
    return "\n".join([lines[0]] + header + body) + "\n"


def figures(log):
    """Every `name = number` line that the deck printed, in order, the last value of a name kept."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found.pop(match.group(1), None)
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise BenchError("the deck printed no figure")
    return found

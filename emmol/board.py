"""Board network values"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BOARD = ROOT / "spice" / "lna_board.sp"
TOP = ROOT / "spice" / "lna.sp"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


class BoardError(RuntimeError):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise BoardError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def assignments(fields):
    pairs = {}
    for field in fields:
        name, equals, number = field.partition("=")
        if not equals:
            raise BoardError(f"{field!r} is not a parameter")
        pairs[name.lower()] = value(number)
    return pairs


def defaults(path=BOARD):
    """The board's parameters as its subcircuit line gives them."""
    lines = [line.split() for line in Path(path).read_text().splitlines()]
    found = [fields for fields in lines if fields[:2] == [".subckt", "lna_board"]]
    if len(found) != 1:
        raise BoardError(f"{Path(path).name} defines lna_board {len(found)} times")
    fields = found[0]
    first = next(index for index, field in enumerate(fields) if "=" in field)
    return assignments(fields[first:])


def instance_line(lines, where):
    """The one lna_board instance among netlist lines."""
    found = [line.strip() for line in lines if "lna_board" in line.split()]
    if len(found) != 1:
        raise BoardError(f"{where} holds {len(found)} instances of lna_board, not one")
    return found[0]


def instance(lines, where):
    """The one lna_board instance among netlist lines, as its nets and its parameters."""
    fields = instance_line(lines, where).split()
    position = fields.index("lna_board")
    return fields[1:position], assignments(fields[position + 1:])


def subckt_lines(top, path=TOP):
    """Lines of one subcircuit of a netlist."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", top]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            return lines
        elif inside:
            lines.append(line)
    raise BoardError(f"{Path(path).name} holds no subcircuit {top}")


def values(lines, where, board=BOARD):
    """The board values that netlist lines instantiate, the board's defaults where they give none."""
    nets, given = instance(lines, where)
    merged = defaults(board)
    unknown = sorted(set(given) - set(merged))
    if unknown:
        raise BoardError(f"{where} gives lna_board unknown parameters {', '.join(unknown)}")
    merged.update(given)
    return nets, merged


def top_values(top, path=TOP, board=BOARD):
    return values(subckt_lines(top, path), f"{top} in {Path(path).name}", board)

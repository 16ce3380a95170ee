"""Gate-capacitance views of the drawn cells"""

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "emmol.toml"
MOS_MODEL = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")
SETTING = re.compile(r"pre_layout=(.*)", re.I)


class ViewError(RuntimeError):
    pass


def drawn_cells(configuration=CONFIGURATION):
    """Names of the cells that the configuration simulates from a layout and whose schematic holds a MOS.

    A drawn cell of capacitors alone has no gate capacitance to change."""
    try:
        cells = tomllib.loads(Path(configuration).read_text()).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ViewError(f"{configuration} can't be read: {error}") from None
    names = []
    for cell in cells:
        if "layout" not in cell:
            continue
        schematic = ROOT / cell.get("schematic", "")
        try:
            text = schematic.read_text()
        except OSError as error:
            raise ViewError(f"the schematic of {cell['name']} can't be read: {error}") from None
        if any(with_setting(line, 0) is not None for line in joined_lines(text)):
            names.append(cell["name"])
    if not names:
        raise ViewError(f"{configuration} lists no drawn cell with a MOS")
    return names


def joined_lines(text):
    """Netlist lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def with_setting(line, setting):
    """A MOS instance with its pre_layout set to setting (0 or 1), or None for any other line."""
    fields = line.split(";")[0].split()
    if not fields or fields[0][0].lower() not in "xm" or not any(MOS_MODEL.fullmatch(f) for f in fields[1:]):
        return None
    kept = []
    for field in fields:
        given = SETTING.fullmatch(field)
        if given is None:
            kept.append(field)
        elif given.group(1) not in ("0", "1"):
            raise ViewError(f"unreadable setting {field!r} in {line.strip()!r}")
    return " ".join(kept + [f"pre_layout={setting}"])


def allowance_view(text, cells):
    """The netlist with every MOS of the named cells at pre_layout=1, and the count changed in each cell.

    The kit's pre-layout allowance adds overlap and charge length that its post-layout setting leaves to the
    extraction, so this view and the post-layout one bound the drawn devices' real gate capacitance.
    """
    wanted = set(cells)
    changed = {}
    inside = None
    lines = []
    for line in joined_lines(text):
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            if inside is not None:
                raise ViewError(f"subcircuit {fields[1] if len(fields) > 1 else '?'} opens inside {inside}")
            if len(fields) < 2:
                raise ViewError(f"unnamed subcircuit in {line.strip()!r}")
            inside = fields[1]
            if inside in wanted:
                if inside in changed:
                    raise ViewError(f"{inside} is defined twice")
                changed[inside] = 0
        elif keyword == ".ends":
            if inside is None:
                raise ViewError(f".ends outside a subcircuit: {line.strip()!r}")
            inside = None
        elif inside in wanted:
            device = with_setting(line, 1)
            if device is not None:
                line = device
                changed[inside] += 1
        lines.append(line)
    if inside is not None:
        raise ViewError(f"subcircuit {inside} is never closed")

    missing = sorted(wanted - set(changed))
    if missing:
        raise ViewError(f"the netlist defines no {', '.join(missing)}")
    empty = sorted(name for name, count in changed.items() if count == 0)
    if empty:
        raise ViewError(f"no MOS found in {', '.join(empty)}")
    return "\n".join(lines) + "\n", changed

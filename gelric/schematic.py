"""The drawn xschem schematics, whose device and capacitor sizes gelric writes from the sizes files."""

import os
import re
from pathlib import Path

from .sizes import SizesError
from .topology import CAP, CELLS, NMOS, PMOS, Capacitor

CELL = "lpf_ota"
TEMPLATE = "xschem/lpf_ota.sch"
SYMBOL_OF_MODEL = {NMOS: "sg13g2_pr/sg13_hv_nmos.sym", PMOS: "sg13g2_pr/sg13_hv_pmos.sym",
                   CAP: "sg13g2_pr/cap_cmim.sym"}
SIZE_KEYS = ("w", "l", "ng")
CAPACITOR_KEYS = ("w", "l", "m")

# any transistor or capacitor symbol, of the kit or of xschem's own library
DEVICE_SYMBOL = re.compile(r"([np]mos|cap)[^/]*\.sym$")
INSTANCE = re.compile(r"C \{(?P<symbol>(?:[^\\}]|\\.)*)\}\s+(?:\S+\s+){4}\{(?P<attributes>(?:[^\\}]|\\.)*)\}\s*\Z",
                      re.DOTALL)


# a capacitor drawn as a vector of single units, NAME[LAST:0]
UNITS = re.compile(r"(?P<name>\w+)\[(?P<last>\d+):0\]")


class SchematicError(ValueError):
    pass


def _skip_space(text, position):
    while position < len(text) and text[position].isspace():
        position += 1
    return position


def _records(text, template):
    """Start, end and tag of each record. A record ends at the first newline outside braces."""
    records = []
    position = _skip_space(text, 0)
    while position < len(text):
        start = position
        inside = False
        while position < len(text) and (inside or text[position] != "\n"):
            character = text[position]
            if character == "\\" and inside:
                position += 1
            elif character == "{" and not inside:
                inside = True
            elif character == "}":
                inside = False
            position += 1
        if inside:
            raise SchematicError(f"{template}: line {_line(text, start)}: a brace opened here is never closed")
        records.append((start, position, text[start]))
        position = _skip_space(text, position)
    if not records or records[0][2] != "v":
        raise SchematicError(f"{template}: not an xschem file, it does not begin with a version record")
    return records


def _line(text, position):
    return text.count("\n", 0, position) + 1


def _count(number, key):
    return f"no {key} attribute" if number == 0 else f"{number} {key} attributes"


def _attributes(text, offset):
    """Each key of an attribute string with the spans of its values in the file."""
    spans = {}
    position = _skip_space(text, 0)
    while position < len(text):
        start = position
        while position < len(text) and not text[position].isspace() and text[position] != "=":
            position += 1
        key = text[start:position]
        if position == len(text) or text[position] != "=":
            position = _skip_space(text, position)
            continue
        position += 1
        value = position
        if position < len(text) and text[position] == '"':
            position += 1
            while position < len(text) and text[position] != '"':
                position += 2 if text[position] == "\\" else 1
            position += 1
        else:
            while position < len(text) and not text[position].isspace():
                position += 1
        spans.setdefault(key, []).append((offset + value, offset + min(position, len(text))))
        position = _skip_space(text, position)
    return spans


def _instances(text, template, cell):
    """Line, symbol and attribute spans of each instance that is a part of the cell or uses a device symbol."""
    names = {part.name for part in cell.parts}
    instances = []
    for start, end, tag in _records(text, template):
        if tag != "C":
            continue
        match = INSTANCE.match(text, start, end)
        if not match:
            raise SchematicError(f"{template}: line {_line(text, start)}: an instance that is not "
                                 "C {symbol} x y rotation flip {attributes}")
        spans = _attributes(match["attributes"], match.start("attributes"))
        name = [text[first:last] for first, last in spans.get("name", ())]
        if DEVICE_SYMBOL.search(match["symbol"]) or {_unit_range(one)[0] for one in name} & names:
            instances.append((_line(text, start), match["symbol"], name, spans))
    return instances


def _unit_range(name):
    """The name of a part and the last index of its vector of units, None where it is one instance."""
    match = UNITS.fullmatch(name)
    return (match["name"], int(match["last"])) if match else (name, None)


def sized_text(sizes, template=TEMPLATE, source="design/lpf_ota.sizes.toml"):
    """The text of the drawn schematic with the sizes of every device and capacitor taken from sizes."""
    cell = CELLS.get(sizes.get("cell", CELL))
    if cell is None:
        raise SizesError(f"{source}: no cell {sizes['cell']!r}; there are {', '.join(CELLS)}")
    try:
        text = Path(template).read_bytes().decode()
    except (OSError, UnicodeDecodeError) as error:
        raise SchematicError(f"{template}: cannot read the schematic: {error}") from error

    missing = [part.name for part in cell.parts if part.name not in sizes.get("device", {})]
    if missing:
        raise SizesError(f"{source}: no sizes for {', '.join(missing)}")

    devices = {part.name: part for part in cell.parts}
    problems = []
    edits = []
    drawn = {}
    for line, symbol, name, spans in _instances(text, template, cell):
        if len(name) != 1:
            problems.append(f"line {line}: a transistor with {_count(len(name), 'name')}")
            continue
        name, last = _unit_range(name[0])
        drawn[name] = drawn.get(name, 0) + 1
        if name not in devices:
            problems.append(f"line {line}: {name} is not a device of {cell.name}")
            continue
        device = devices[name]
        each = isinstance(device, Capacitor) and device.each
        if each != (last is not None):
            problems.append(f"line {line}: {name} must be drawn " + (f"as the vector {name}[UNITS-1:0], a unit an instance"
                                                                     if each else "as one instance, not a vector"))
            continue
        model = CAP if isinstance(device, Capacitor) else device.model
        models = [text[first:last] for first, last in spans.get("model", ())]
        if models != [model]:
            problems.append(f"line {line}: {name} has model {' '.join(models) or 'none'}, the topology has {model}")
        if symbol != SYMBOL_OF_MODEL[model]:
            problems.append(f"line {line}: {name} is drawn with {symbol}, the topology needs "
                            f"{SYMBOL_OF_MODEL[model]}")
        size = sizes["device"][name]
        if each:
            # one unit an instance, so that the kit draws the mismatch of each; the vector's width is the count
            keys = CAPACITOR_KEYS
            values = {"w": f"{size['w']:g}u", "l": f"{size['l']:g}u", "m": "1"}
            first, end = spans["name"][0]
            edits.append((first, end, f"{name}[{int(size['units']) - 1}:0]"))
        elif isinstance(device, Capacitor):
            keys = CAPACITOR_KEYS
            values = {"w": f"{size['w']:g}u", "l": f"{size['l']:g}u", "m": f"{int(size['units'])}"}
        else:
            keys = SIZE_KEYS
            values = {"w": f"{size['w']:g}u", "l": f"{size['l']:g}u", "ng": f"{int(size['ng'])}"}
        for key in keys:
            if len(spans.get(key, ())) != 1:
                problems.append(f"line {line}: {name} has {_count(len(spans.get(key, ())), key)}")
                continue
            first, last = spans[key][0]
            edits.append((first, last, values[key]))

    missing = [name for name in devices if name not in drawn]
    if missing:
        problems.append(f"no instance of {', '.join(missing)}")
    twice = [name for name, count in drawn.items() if count > 1 and name in devices]
    if twice:
        problems.append(f"drawn more than once: {', '.join(twice)}")
    if problems:
        raise SchematicError(f"{template}: " + f"\n{template}: ".join(problems))

    for first, last, value in sorted(edits, reverse=True):
        text = text[:first] + value + text[last:]
    return text


def write(sizes, folder="xschem", source="design/lpf_ota.sizes.toml", template=None):
    """Write folder/CELL.sch, the drawn template with the sizes of its devices replaced."""
    name = sizes.get("cell", CELL)
    template = template or f"xschem/{name}.sch"
    text = sized_text(sizes, template, source)

    # the template may be the file being replaced, so it is read in full before the write
    path = Path(folder) / f"{name}.sch"
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp")
    try:
        temporary.write_bytes(text.encode())
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
    return path

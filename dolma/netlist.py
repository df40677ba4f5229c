"""A SPICE netlist as DOLMA's scripts read it: subcircuits, their ports and their devices.

One reader for the layout script and the model bench. A physical line loses its comment first: a
line whose first character is '*' is a comment, and so is whatever follows ';' or a '$' that stands
after a blank. A line that starts with '+' continues the line before it. Every other line is a
dot command or a device. An instance line (X...) reads as its nets, its model or subcircuit (the last
word before the first name=value) and its parameters; an R, C or L line as its two nets and its value.
Parameter values stay text: number() reads one with its SPICE scale letter and fails on anything else.
"""
import re
from pathlib import Path
from typing import NamedTuple

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?")


class NetlistError(ValueError):
    pass


class Device(NamedTuple):
    name: str
    nets: list
    model: str
    params: dict


class Subckt(NamedTuple):
    name: str
    ports: list
    devices: list


def number(text):
    """A SPICE number with its scale letter: '12u' -> 1.2e-05, '1.25meg' -> 1.25e6. Anything else
    (two points, a letter that is no scale, a unit word after it) fails."""
    m = NUMBER.fullmatch(str(text).strip().lower())
    if not m:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def _uncomment(raw):
    if raw.lstrip().startswith("*"):
        return ""
    line = raw.split(";", 1)[0]
    return re.split(r"(?:^|\s)\$", line, maxsplit=1)[0].rstrip()


def logical_lines(text):
    """The netlist's lines with comments gone and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = _uncomment(raw)
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line '+' before any line")
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    return lines


def _device(words, lower):
    if lower:
        words = [w.lower() for w in words]
    name = words[0]
    kind = name[0].lower()
    if kind == "x":
        plain = [w for w in words[1:] if "=" not in w]
        first_param = next((k for k, w in enumerate(words) if "=" in w), len(words))
        if any("=" not in w for w in words[first_param:]):
            raise NetlistError(f"{name}: a net after a parameter")
        if len(plain) < 2:
            raise NetlistError(f"{name}: no nets or no model")
        params = dict(w.split("=", 1) for w in words[first_param:])
        return Device(name, plain[:-1], plain[-1], params)
    if kind in "rcl":
        if len(words) < 4:
            raise NetlistError(f"{name}: want two nets and a value")
        params = dict(w.split("=", 1) for w in words[4:] if "=" in w)
        return Device(name, words[1:3], None, dict(params, value=words[3]))
    return Device(name, [w for w in words[1:] if "=" not in w], None,
                  dict(w.split("=", 1) for w in words[1:] if "=" in w))


def read(text, lower=False):
    """Subcircuit name -> Subckt(name, ports, devices), in the text's order. lower=True reads every
    name, net and parameter in lower case (an extracted netlist may spell them otherwise)."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} inside {current.name}")
            if len(words) < 2:
                raise NetlistError(".subckt with no name")
            name = words[1].lower() if lower else words[1]
            ports = [w.lower() if lower else w for w in words[2:] if "=" not in w]
            current = Subckt(name, ports, [])
            cells[name] = current
        elif key == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            current = None
        elif current is not None and not key.startswith("."):
            current.devices.append(_device(words, lower))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return cells


def read_file(path, lower=False):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise NetlistError(f"{path}: unreadable: {e}") from None
    try:
        return read(text, lower)
    except NetlistError as e:
        raise NetlistError(f"{path}: {e}") from None


def subckt(cells, name):
    if name not in cells:
        raise NetlistError(f"the netlist has no subcircuit {name}")
    return cells[name]

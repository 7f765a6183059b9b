"""Device area of autssp's blocks, from the subcircuits in spice/.

A transistor takes one fin pitch a fin and one contacted poly pitch a finger, widened by
the gate length above the kit's 20 nm. A capacitor takes its value over CAP_DENSITY and a
resistor its value over RES_DENSITY. Kit cells take their footprint in the kit's LEF. The
nets' wire loads (Cw_*) are route, not devices, and are left out, as are wiring, wells and
spacing.

    python3 -m autssp.area [DATASHEET]

prints the table by block of autssp_core, and with DATASHEET writes it into that file's
area section.
"""
import ast
import operator
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from autssp.sim import ROOT, SimError

FIN_PITCH = 27e-9
POLY_PITCH = 54e-9       # contacted, at the kit's 20 nm gate
GATE_LENGTH = 20e-9
# MOM capacitor over the lower metals, and a resistor strip of 500 Ohm/sq, 100 nm wide on a
# 200 nm pitch
CAP_DENSITY = 2e-15 / 1e-12     # F/m^2: 2 fF/um^2
RES_DENSITY = 25e3 / 1e-12      # Ohm/m^2: 25 kOhm/um^2
TOP = "autssp_core"
KIT_LEF = "platforms/asap7/lef/asap7sc7p5t_28_L_1x_220121a.lef"
# Corner parameters at tt: the value as drawn
PARAMS = {"rscale": 1.0, "cscale": 1.0, "wireload": 1.0}

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$",
                     re.IGNORECASE)
_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
        ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def number(text):
    """A SPICE number with its scale suffix (1.3k, 0.55f, 1Meg)."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise SimError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def value(text, params=PARAMS):
    """A device value: a number, or a {...} expression of numbers and corner parameters."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return number(text)
    body = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])[a-z]*",
                  lambda m: repr(number(m.group(0))), text[1:-1], flags=re.IGNORECASE)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in params:
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](walk(node.operand))
        raise SimError(f"cannot evaluate {text!r}")
    try:
        return walk(ast.parse(body, mode="eval"))
    except SyntaxError as e:
        raise SimError(f"cannot evaluate {text!r}") from e


@dataclass
class Area:
    fins: float = 0.0
    transistors: float = 0.0     # m^2
    capacitance: float = 0.0     # F
    resistance: float = 0.0      # Ohm
    kit_cells: float = 0.0       # m^2
    devices: int = 0

    @property
    def capacitors(self):
        return self.capacitance / CAP_DENSITY

    @property
    def resistors(self):
        return self.resistance / RES_DENSITY

    @property
    def total(self):
        return self.transistors + self.capacitors + self.resistors + self.kit_cells

    def add(self, other, times=1):
        for name in ("fins", "transistors", "capacitance", "resistance", "kit_cells",
                     "devices"):
            setattr(self, name, getattr(self, name) + times * getattr(other, name))


@dataclass
class Subckt:
    name: str
    own: Area = field(default_factory=Area)
    instances: list = field(default_factory=list)     # (instance, subckt)


def _lines(text):
    """Logical lines: continuations joined, comments and inline comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def _keys(fields):
    return {k.lower(): v for k, v in (f.split("=", 1) for f in fields if "=" in f)}


def transistor_area(fields):
    """Area (m^2) and fins of one device line `N d g s b model L=.. nfin=.. [nf=..] [m=..]`."""
    keys = _keys(fields)
    if "nfin" not in keys or "l" not in keys:
        raise SimError(f"device without nfin or L: {' '.join(fields)}")
    fins = number(keys["nfin"])
    fingers = number(keys.get("nf", "1")) * number(keys.get("m", "1"))
    length = number(keys["l"])
    pitch = POLY_PITCH + max(0.0, length - GATE_LENGTH)
    return fins * fingers * FIN_PITCH * pitch, fins * fingers


def parse(text):
    """{name: Subckt} of every .subckt in `text`."""
    cells, cur = {}, None
    for line in _lines(text):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            cur = cells[fields[1]] = Subckt(fields[1])
        elif word == ".ends":
            cur = None
        elif cur is None or word.startswith("."):
            continue
        elif word[0] == "n":
            area, fins = transistor_area(fields)
            cur.own.transistors += area
            cur.own.fins += fins
            cur.own.devices += 1
        elif word[0] == "c":
            if not word.startswith("cw_"):
                cur.own.capacitance += value(fields[3])
                cur.own.devices += 1
        elif word[0] == "r":
            cur.own.resistance += value(fields[3])
            cur.own.devices += 1
        elif word[0] == "x":
            params = [f for f in fields[1:] if "=" in f]
            if params:
                raise SimError(f"instance parameters are not read: {line}")
            cur.instances.append((fields[0], fields[-1]))
        else:
            raise SimError(f"unread device line in {cur.name}: {line}")
    return cells


def lef_sizes(path):
    """{macro: area (m^2)} from a LEF's SIZE lines."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"the kit's LEF {path} is missing")
    sizes, macro = {}, None
    for line in path.read_text(errors="replace").splitlines():
        m = re.match(r"\s*MACRO\s+(\S+)", line)
        if m:
            macro = m.group(1)
        m = re.match(r"\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", line)
        if m and macro:
            sizes[macro] = float(m.group(1)) * float(m.group(2)) * 1e-12
    return sizes


def total(cells, name, kit, seen=()):
    """Area of subckt `name` with everything below it."""
    if name in seen:
        raise SimError(f"subckt {name} instantiates itself")
    if name not in cells:
        if name not in kit:
            raise SimError(f"subckt {name} is neither in spice/ nor a kit cell")
        return Area(kit_cells=kit[name], devices=1)
    out = Area()
    out.add(cells[name].own)
    for _, child in cells[name].instances:
        out.add(total(cells, child, kit, seen + (name,)))
    return out


def blocks(spice=ROOT / "spice", lef=None):
    """[(instance, subckt, Area)] of every instance in autssp_core, in netlist order."""
    if lef is None:
        home = os.environ.get("FLOW_HOME")
        if not home:
            raise SimError("FLOW_HOME is not set: the kit cells' LEF is found under it")
        lef = Path(home) / KIT_LEF
    files = sorted(Path(spice).glob("*.sp"))
    if not files:
        raise SimError(f"no subcircuits in {spice}")
    cells = parse("\n".join(f.read_text() for f in files))
    if TOP not in cells:
        raise SimError(f"{TOP} is not in {spice}")
    kit = lef_sizes(lef)
    return [(inst, sub, total(cells, sub, kit)) for inst, sub in cells[TOP].instances]


def table(rows):
    """The area table in Markdown (um^2, pF, kOhm)."""
    um2 = 1e12
    lines = ["| block | instance | fins | transistors (um²) | C (pF) | capacitors (um²) "
             "| R (kOhm) | resistors (um²) | kit cells (um²) | total (um²) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    whole = Area()
    for inst, sub, a in rows:
        whole.add(a)
        lines.append(f"| {sub} | {inst} | {a.fins:.0f} | {a.transistors * um2:.2f} "
                     f"| {a.capacitance * 1e12:.3f} | {a.capacitors * um2:.1f} "
                     f"| {a.resistance / 1e3:.1f} | {a.resistors * um2:.2f} "
                     f"| {a.kit_cells * um2:.3f} | {a.total * um2:.2f} |")
    lines.append(f"| {TOP} | | {whole.fins:.0f} | {whole.transistors * um2:.2f} "
                 f"| {whole.capacitance * 1e12:.3f} | {whole.capacitors * um2:.1f} "
                 f"| {whole.resistance / 1e3:.1f} | {whole.resistors * um2:.2f} "
                 f"| {whole.kit_cells * um2:.3f} | {whole.total * um2:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    text = table(blocks())
    if len(argv) > 1:
        from autssp.datasheet import write_section
        write_section(argv[1], "Device area by block", "python3 -m autssp.area " + argv[1],
                      "spice/*.sp", text)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except SimError as e:
        print(f"area: {e}", file=sys.stderr)
        sys.exit(1)

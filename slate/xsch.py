"""Write xschem schematics and symbols from Python (the generators in xschem/generate.py use this).

Connectivity is by net labels: every instance pin gets a `devices/lab_pin.sym` placed exactly on the pin,
carrying the net name; ports are `devices/ipin/opin/iopin.sym`. Instances sit on a grid far enough apart
that no two pins touch. Pin coordinates come from the symbols themselves (their `B 5` pin boxes).
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .paths import REPO, pdk_root

XSCHEM_DIR = REPO / "xschem"
VERSION_LINE = "v {xschem version=3.4.7 file_version=1.2}"
_PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*?)\}", re.S | re.M)


def library_paths() -> list[Path]:
    share = Path(os.environ.get("XSCHEM_SHAREDIR", "/usr/local/share/xschem"))
    return [XSCHEM_DIR, pdk_root() / "libs.tech" / "xschem", share / "xschem_library"]


_pin_cache: dict[str, dict[str, tuple[float, float]]] = {}


def symbol_pins(ref: str) -> dict[str, tuple[float, float]]:
    """Pin name -> (x, y) of a symbol reference such as 'sky130_fd_pr/nfet_01v8.sym'."""
    if ref in _pin_cache:
        return _pin_cache[ref]
    for base in library_paths():
        f = base / ref
        if f.is_file():
            _pin_cache[ref] = _parse_pins(f.read_text())
            return _pin_cache[ref]
    raise FileNotFoundError(f"symbol {ref} not found in {[str(p) for p in library_paths()]}")


def _parse_pins(text: str) -> dict[str, tuple[float, float]]:
    """Pin boxes 'B 5 x1 y1 x2 y2 {name=... }' (attributes may span lines)."""
    pins = {}
    for m in _PIN.finditer(text):
        x1, y1, x2, y2 = map(float, m.groups()[:4])
        pins[re.search(r"name=(\S+)", m.group(5)).group(1)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def register_symbol(ref: str, text: str) -> None:
    """Make a symbol that is being generated (not yet on disk) known to `symbol_pins`."""
    _pin_cache[ref] = _parse_pins(text)


def _fmt(v) -> str:
    if isinstance(v, float):
        return f"{v:.6g}"
    return str(v)


def attrs(d: dict) -> str:
    out = []
    for k, v in d.items():
        s = _fmt(v)
        if re.search(r"[\s{}\"]", s):
            s = '"' + s.replace('"', '\\"') + '"'
        out.append(f"{k}={s}")
    return " ".join(out)


@dataclass
class Schematic:
    name: str
    comment: str = ""
    lines: list[str] = field(default_factory=list)
    ports: list[tuple[str, str]] = field(default_factory=list)     # (name, dir)
    _lab: int = 0
    cols: int = 6            # kept for callers; placement is by column height below
    dx: float = 500.0        # column pitch (wider than any symbol with its pin stubs)
    dy: float = 300.0        # column height before a new column starts (grows with tall symbols)
    _col: int = 0
    _y: float = 0.0

    def _slot(self, pins) -> tuple[float, float]:
        ys = [p[1] for p in pins.values()] or [0.0]
        lo, hi = min(ys) - 40, max(ys) + 40
        if self._y > 0 and self._y + (hi - lo) > max(self.dy * 4, 1200):
            self._col += 1
            self._y = 0.0
        y = self._y - lo
        self._y += hi - lo + 20
        return self._col * self.dx, y

    def add(self, ref: str, inst_attrs: dict, conns: dict[str, str]):
        """Place symbol `ref` with attributes, and label every pin in `conns` with its net."""
        pins = symbol_pins(ref)
        missing = set(pins) - set(conns)
        extra = set(conns) - set(pins)
        if missing or extra:
            raise ValueError(f"{self.name}: {inst_attrs.get('name')} ({ref}): unconnected pins {sorted(missing)}, "
                             f"unknown pins {sorted(extra)}")
        x, y = self._slot(pins)
        self.lines.append(f"C {{{ref}}} {x:g} {y:g} 0 0 {{{attrs(inst_attrs)}}}")
        for pin, net in conns.items():
            px, py = pins[pin]
            self._lab += 1
            self.lines.append(f"C {{devices/lab_pin.sym}} {x + px:g} {y + py:g} 0 0 {{name=l{self._lab} sig_type=std_logic lab={net}}}")

    def port(self, name: str, direction: str):
        """direction: 'in', 'out' or 'inout' (ipin/opin/iopin)."""
        sym = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}[direction]
        i = len(self.ports)
        self.ports.append((name, direction))
        self.lines.append(f"C {{{sym}}} {-400:g} {i * 40:g} 0 0 {{name=p{i + 1} lab={name}}}")

    def text(self) -> str:
        head = [VERSION_LINE, "G {}", "K {}", "V {}", "S {}", "E {}"]
        if self.comment:
            body = self.comment.replace("{", "(").replace("}", ")")
            head.append(f"T {{{body}}} -400 -200 0 0 0.3 0.3 {{}}")
        return "\n".join(head + self.lines) + "\n"


def box_symbol(name: str, ports: list[tuple[str, str]], comment: str = "") -> str:
    """A rectangular subcircuit symbol: inputs on the left, outputs and inouts on the right, in port order."""
    left = [p for p in ports if p[1] == "in"]
    right = [p for p in ports if p[1] != "in"]
    h = 20 * max(len(left), len(right), 1) + 20
    w = 200
    lines = [VERSION_LINE, "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 {-w / 2:g} {-h / 2:g} {w / 2:g} {-h / 2:g} {{}}", f"L 4 {-w / 2:g} {h / 2:g} {w / 2:g} {h / 2:g} {{}}",
             f"L 4 {-w / 2:g} {-h / 2:g} {-w / 2:g} {h / 2:g} {{}}", f"L 4 {w / 2:g} {-h / 2:g} {w / 2:g} {h / 2:g} {{}}",
             f"T {{@symname}} 0 {-h / 2 - 20:g} 0 0 0.3 0.3 {{hcenter=true}}",
             f"T {{@name}} 0 {h / 2 + 5:g} 0 0 0.2 0.2 {{hcenter=true}}"]
    if comment:
        lines.append(f"T {{{comment}}} {-w / 2:g} {h / 2 + 25:g} 0 0 0.15 0.15 {{}}")
    for side, plist in ((-1, left), (1, right)):
        for i, (pn, d) in enumerate(plist):
            y = -h / 2 + 20 + 20 * i
            x = side * (w / 2 + 20)
            pd = {"in": "in", "out": "out", "inout": "inout"}[d]
            lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={pn} dir={pd}}}")
            lines.append(f"L 4 {x:g} {y:g} {side * w / 2:g} {y:g} {{}}")
            tx = side * (w / 2 - 5)
            lines.append(f"T {{{pn}}} {tx:g} {y - 6:g} 0 {1 if side > 0 else 0} 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"

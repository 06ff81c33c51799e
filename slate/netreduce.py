"""Parallel-device reduction of an extracted netlist, for simulation.

Magic extracts every finger as its own device; fingers in parallel (same drain/source pair, gate, bulk,
model, W and L) are electrically one device of m fingers. Each such group becomes one instance with
`mult=m m=m` — as xschem writes a multi-finger device, so the kit's mismatch term is that of m fingers
(1/sqrt(m)) — and the average of the fingers' diffusion areas and perimeters. Parasitic capacitors and
every other line are kept as they are. Only devices inside one subcircuit are merged. The reduction is
exact for the nominal circuit (up to the fingers' slightly different diffusion geometry) and statistically
equivalent under Monte Carlo mismatch; it cuts the device count of the RF-DAC core about tenfold.
"""
from __future__ import annotations

import re

_DEV = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.I)
_KV = re.compile(r"(\w+)\s*=\s*(\S+)")


def _joined(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw)
    return out


def _num(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        raise ValueError(f"not a number: {v}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}[m.group(2).lower()[:1]]
    return float(m.group(1)) * scale


def reduce(text: str) -> tuple[str, int, int]:
    """Returns (reduced netlist, devices before, devices after)."""
    out: list[str] = []
    groups: dict[tuple, list] = {}
    order: list[tuple] = []
    n_in = n_out = 0

    def flush():
        nonlocal n_out
        for key in order:
            name, d, g, s, b, model, params, rows = groups[key]
            m = len(rows)
            p = dict(params)
            if m > 1:
                for k in ("ad", "as", "pd", "ps"):
                    vals = [dict(r)[k] for r in rows if k in dict(r)]
                    if vals:
                        p[k] = f"{sum(_num(v) for v in vals) / len(vals):.6g}"
                p["mult"] = str(m)
                p["m"] = str(m)
            out.append(f"{name} {d} {g} {s} {b} {model} " + " ".join(f"{k}={v}" for k, v in p.items()))
            n_out += 1
        groups.clear()
        order.clear()

    for line in _joined(text):
        # Magic appends '**FLOATING' to a capacitor to a well or substrate region it found unconnected; an
        # inline '*' is not a comment to ngspice: keep the capacitor, drop the remark
        line = line.split(" **", 1)[0] if " **" in line else line
        m = _DEV.match(line)
        if m:
            name, d, g, s, b, model, rest = m.groups()
            params = _KV.findall(rest)
            pd = dict(params)
            if "m" in pd or "mult" in pd:          # already a multiple: keep it alone
                out.append(line)
                n_in += 1
                n_out += 1
                continue
            key = (tuple(sorted((d, s))), g, b, model.lower(), pd.get("w"), pd.get("l"))
            n_in += 1
            if key not in groups:
                groups[key] = [name, d, g, s, b, model, [(k, v) for k, v in params], []]
                order.append(key)
            groups[key][7].append(params)
            continue
        if line.lower().startswith(".ends"):
            flush()
        out.append(line)
    flush()
    return "\n".join(out) + "\n", n_in, n_out

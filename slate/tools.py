"""Check that the EDA tools a target needs are on PATH; name the missing one clearly."""
from __future__ import annotations

import shutil
import sys

TOOLS = {
    "ngspice": "ngspice 45 (simulator)",
    "xschem": "xschem 3.4 (schematics, netlisting)",
    "magic": "Magic 8.3 (layout, DRC, extraction)",
    "netgen": "netgen (LVS)",
    "yosys": "Yosys (thermometer decoder synthesis)",
    "klayout": "KLayout (second DRC deck)",
    "openroad": "OpenROAD (placement and routing of the RF-DAC's digital block)",
    "openvaf": "OpenVAF (Verilog-A views)",
}


def require(*names: str) -> None:
    missing = [n for n in names if shutil.which(n) is None]
    if missing:
        for n in missing:
            print(f"error: required tool '{n}' not found on PATH: {TOOLS.get(n, n)}", file=sys.stderr)
        raise SystemExit(2)


def main(argv: list[str]) -> int:
    names = argv or list(TOOLS)
    require(*names)
    print("tools present: " + ", ".join(names))
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))

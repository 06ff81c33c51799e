"""The quasi-static bounce spur (short form) against the transient one (full form), on synthetic waveforms:
a 1 GHz carrier whose complex amplitude follows a 10 MHz bounce, c(t) = C0 (1 + s sin(2 pi f_b t)). Both
methods must return 20 log10(|s| / 2); the simulated agreement is design check bounce_qs_agree."""
from __future__ import annotations

import math

import numpy as np
import pytest

from benches.rfdac_bounce import run as bounce

F_LO = 1e9


def _write(folder, t, v):
    folder.mkdir(parents=True, exist_ok=True)
    # bounce.dat columns as ngspice's wrdata writes them: t, v(outp), t, v(outn)
    np.savetxt(folder / "bounce.dat", np.column_stack([t, v / 2, t, -v / 2]))


@pytest.mark.parametrize("s", [1e-3, 3e-3 * np.exp(0.7j), 2e-2j])
def test_quasistatic_and_transient_spur_agree(tmp_path, s):
    c0 = 0.3 * np.exp(0.4j)
    expect = 20 * math.log10(abs(s) / 2)
    t = np.arange(0, bounce.T0 + 1 / bounce.BOUNCE_F, 1e-12)
    c = c0 * (1 + s * np.sin(2 * math.pi * bounce.BOUNCE_F * t))
    _write(tmp_path / "tr", t, np.real(c * np.exp(2j * math.pi * F_LO * t)))
    tr = bounce.spur(tmp_path / "tr", F_LO)
    tq = np.arange(0, bounce.T0 + bounce.T_QS, 1e-12)
    for name, sgn in (("p", 1), ("m", -1)):
        _write(tmp_path / name, tq, np.real(c0 * (1 + s * sgn) * np.exp(2j * math.pi * F_LO * tq)))
    qs = bounce.spur_qs(tmp_path / "p", tmp_path / "m", F_LO)
    assert tr["spur_dBc"] == pytest.approx(expect, abs=0.05)
    assert qs["spur_dBc"] == pytest.approx(expect, abs=0.05)


def test_quasistatic_spur_grows_with_the_carrier_shift(tmp_path):
    tq = np.arange(0, bounce.T0 + bounce.T_QS, 1e-12)
    out = []
    for s in (1e-3, 1e-2):
        for name, sgn in (("p", 1), ("m", -1)):
            _write(tmp_path / f"{s}{name}", tq, np.real(0.3 * (1 + s * sgn) * np.exp(2j * math.pi * F_LO * tq)))
        out.append(bounce.spur_qs(tmp_path / f"{s}p", tmp_path / f"{s}m", F_LO)["spur_dBc"])
    assert out[1] - out[0] == pytest.approx(20.0, abs=0.01)

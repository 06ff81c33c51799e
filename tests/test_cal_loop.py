"""The behavioural calibration loop (benches/cal_loop): with a linear trim law and no noise, every MSB cell
ends within one trim step of the reference (a decision only tells between which two taps the balance lies), also where the comparator offset pushes one SWAP state's change
point out of the trim range (the common offset stands in); with an offset beyond the range in both states
of every cell the loop leaves the cells untrimmed rather than trimming them wrongly."""
from __future__ import annotations

import numpy as np
import pytest

from benches.cal_loop.run import calibrate
from slate import rfdac

I_U = 20e-6
STEP = 1.25e-6
# trim current by code: tap = code ^ 8, tap 8 = 0
LAW = np.array([((c ^ 8) - 8) * STEP for c in range(16)]) + 1e-6


def _cells(rng, spread):
    i = np.full(rfdac.N_CELLS, 16 * I_U)
    i[:rfdac.N_LSB] = [I_U * (1 << b) for b in range(rfdac.N_LSB)]
    i[rfdac.N_LSB:] += rng.uniform(-spread, spread, rfdac.N_MSB)
    return i


@pytest.mark.parametrize("vos", [0.0, 2e-3, -4e-3, 9e-3])
def test_trimmed_within_a_step(vos):
    rng = np.random.default_rng(5)
    i = _cells(rng, 6e-6)
    i_ref = 16 * I_U
    out, codes, seen = calibrate(i, LAW, i_ref, 1600.0, 1600.0, vos, 0.0, 1, rng)
    resid = out[rfdac.N_LSB:] - i_ref
    assert np.max(np.abs(resid)) <= STEP * 1.001, (vos, resid, codes, seen)


def test_offset_beyond_the_range_leaves_cells_untrimmed():
    rng = np.random.default_rng(7)
    i = _cells(rng, 2e-6)
    out, codes, seen = calibrate(i, LAW, 16 * I_U, 1600.0, 1600.0, 40e-3, 0.0, 1, rng)
    assert seen["cells_both_resolved"] == 0 and codes == [0] * rfdac.N_MSB
    assert np.allclose(out[rfdac.N_LSB:], i[rfdac.N_LSB:] + LAW[0] - LAW[0])

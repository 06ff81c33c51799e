"""The comparator bench's successive-approximation readout: the flip point from the control script's
SAR_RESULT lines, a search that ended at an edge of its range reported beyond the range (a failure shows,
never hides), and a run without a result is an error. Also the deck: the search alters the two DC input
sources about the sense nodes' level, and the bounce search alters the series supply sources."""
import pytest

from benches.cmp import run as cmp
from slate import ngspice, sizing


def _run_folder(tmp_path, text):
    (tmp_path / "deck.log").write_text(text)
    return tmp_path


def test_flip_point_inside_the_range(tmp_path):
    d = _run_folder(tmp_path, "SAR_STEP offset 0 0 1.8\nSAR_RESULT offset 0.00117 0.001178\n"
                              "SAR_RESULT bounce 0.00109 0.0011\n")
    r = cmp.sar_results(d)
    assert r["offset"] == pytest.approx(0.001174)
    assert r["bounce"] == pytest.approx(0.001095)


def test_search_at_an_edge_reports_beyond_the_range(tmp_path):
    res = 2 * cmp.V_RANGE / 2 ** cmp.N_SAR
    hi = _run_folder(tmp_path, f"SAR_RESULT offset {cmp.V_RANGE - res:g} {cmp.V_RANGE:g}\n")
    assert cmp.sar_results(hi)["offset"] == 2 * cmp.V_RANGE
    lo = _run_folder(tmp_path, f"SAR_RESULT offset {-cmp.V_RANGE:g} {-cmp.V_RANGE + res:g}\n")
    assert cmp.sar_results(lo)["offset"] == -2 * cmp.V_RANGE


def test_no_result_is_an_error(tmp_path):
    with pytest.raises(ngspice.SimError):
        cmp.sar_results(_run_folder(tmp_path, "Simulation interrupted\n"))


def test_deck_searches_about_the_sense_level_and_alters_the_bounce():
    z = sizing.params()
    vsn = -16 * z["unit_i_unit"] * z["sense_r"]
    d = cmp.sar_deck(None, bounce=True)
    assert f"let vp = {vsn:.9g} + mid / 2" in d and f"let vn = {vsn:.9g} - mid / 2" in d
    assert d.count(f"while k < {cmp.N_SAR}") == 2
    assert "alter @VBA[pulse] = [ 0 0.1" in d and "alter @VBS[pulse] = [ 0 0.1" in d
    assert "VBA vdda vdda0 PULSE(0 0 " in d                    # zero until the bounce search alters it
    plain = cmp.sar_deck(None, bounce=False)
    assert plain.count("while k <") == 1 and "alter @VBA" not in plain

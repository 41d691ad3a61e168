# ----------------------------------------------------------------------------
#  test_mismatch.py    tap and tail figures under mismatch
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE.parent / "model"))
import measure   # noqa: E402
import mismatch  # noqa: E402
import sim       # noqa: E402

PRINTED = {"vq_level": 1.601, "floor_vtap": 1.064, "floor_tail": 1.35,
           "ceiling_vtap": 1.058, "ceiling_tail": 9.0}


def test_figures_known_answer():
    figures = mismatch.figures(PRINTED)
    assert figures["mismatch_vtap_floor_v"] == pytest.approx(1.064)
    assert figures["mismatch_vtap_ceiling_v"] == pytest.approx(1.058)
    assert figures["mismatch_tail_ceiling_ma"] == pytest.approx(9.0)
    assert figures["mismatch_tail_authority"] == pytest.approx(9.0 / 1.35)


def test_figures_missing_or_wrong_sign():
    for name in PRINTED:
        partial = dict(PRINTED)
        del partial[name]
        with pytest.raises(sim.SimError):
            mismatch.figures(partial)
    with pytest.raises(measure.MeasureError):
        mismatch.figures(dict(PRINTED, floor_tail=-1.35))


def test_deck_holds_vint_at_both_ends():
    class Context:
        vdd = 1.8

        def includes(self):
            return ""

    text = mismatch.deck(Context())
    assert "alter vhold dc = %.5f" % mismatch.amplitude.VINT_LOW in text
    assert "alter vhold dc = %.5f" % mismatch.amplitude.VINT_HIGH in text
    assert "xcore" not in text and "vpair  vtap tail 0.66" in text

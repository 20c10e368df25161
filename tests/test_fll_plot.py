import pytest

from blocks.fll_plot import PlotError, curves


def lines(count=41, start=0.4):
    return "\n".join(f"curve: vctrl {start + index * 0.01:.2f} up {10e-6 + index * 1e-9:.6e} dn {9.9e-6:.6e}"
                     for index in range(count))


def test_curves_of_a_run():
    levels, up, dn = curves("trim_code = 7\n" + lines() + "\nmismatch_pct = 0.5\n")
    assert (len(levels), levels[0], levels[-1]) == (41, 0.4, 0.8)
    assert up[40] == pytest.approx(10.04e-6) and dn[0] == 9.9e-6


@pytest.mark.parametrize("text, message", [
    (lines(40), "40 curve points, not 41"),
    ("", "0 curve points, not 41"),
    (lines().replace("up 1.000000e-05", "up x", 1), "unparsed curve line"),
    (lines(start=0.39), "do not run from 0.4 to 0.8 V"),
    ("\n".join(reversed(lines().split("\n"))), "do not run from 0.4 to 0.8 V")])
def test_curves_refused(text, message):
    with pytest.raises(PlotError, match=message):
        curves(text)

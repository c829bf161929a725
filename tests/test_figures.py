import pytest

from llatrit import figures

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
x_neg_mv = 2.378519e-05
hold_current_max_pa = 9.914224e+00
current_sum_pa = 1.617599e-04
neg_peak            =  1.752547e-01 at=  2.405000e-09
Total elapsed time (seconds) = 0.181
"""


def test_figures_are_read():
    found = figures.parse(LOG, ["hold_current_max_pa", "neg_peak"])
    assert found["hold_current_max_pa"] == pytest.approx(9.914224)
    assert found["neg_peak"] == pytest.approx(0.1752547)


@pytest.mark.parametrize("text, says", [
    (LOG.replace("9.914224e+00", "9.91x"), "not a number"),
    (LOG.replace("9.914224e+00", "nan"), "not a number"),
    (LOG + "Error: measure  zz  when(WHEN) : out of interval\n", "Error"),
    (LOG + " meas dc zz when v(in)=7 failed!\n", "failed"),
    (LOG.split("hold_current")[0], "no figure hold_current_max_pa"),
])
def test_a_garbled_or_cut_log_fails(text, says):
    with pytest.raises(figures.FigureError, match=says):
        figures.parse(text, ["hold_current_max_pa"])

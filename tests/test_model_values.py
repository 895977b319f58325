import pytest

from measure.wrdata import MeasureError
from model.values import read_values, require, spice_number


def test_suffixes():
    assert spice_number("80p") == pytest.approx(80e-12)
    assert spice_number("0.5n") == pytest.approx(0.5e-9)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("24e9") == pytest.approx(24e9)
    assert spice_number("5F") == pytest.approx(5e-15)
    assert spice_number("-3m") == pytest.approx(-3e-3)


@pytest.mark.parametrize("text", ["", "p", "80x", "8 0p", "{l_d}", "1e", "nan"])
def test_bad_numbers(text):
    with pytest.raises(MeasureError):
        spice_number(text)


def test_list(tmp_path):
    path = tmp_path / "values.sp"
    path.write_text("* LINES\n.param coil_q=15 coil_f0=24e9   $ Q at 24 GHz\n\n.PARAM L_D=290p\n")
    assert read_values(path) == {"coil_q": 15, "coil_f0": 24e9, "l_d": pytest.approx(290e-12)}


def test_design_list_has_the_network():
    values = read_values()
    assert values["l_d"] == pytest.approx(180e-12)
    assert values["coil_q"] == 15


@pytest.mark.parametrize("text", [
    ".param l_d={2*l_s}\n",        # an expression
    ".param l_d=290p l_d=200p\n",  # given twice
    "Xld a b coil l=290p\n",       # not a .param line
    ".param l_d 290p\n",           # no equals sign
    ".param\n",                     # empty
    "* only a comment\n",          # nothing at all
])
def test_garbled_lists(tmp_path, text):
    path = tmp_path / "values.sp"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_values(path)


def test_missing_list(tmp_path):
    with pytest.raises(MeasureError):
        read_values(tmp_path / "none.sp")


def test_missing_name():
    with pytest.raises(MeasureError, match="l_s"):
        require({"l_d": 1.0}, ["l_d", "l_s"])

import numpy as np
import pytest

from measure.wrdata import MeasureError, read_wrdata
from wrdata_files import attenuator_s, write_wrdata


# REAL NGSPICE FILES

def test_sp_file_complex_columns(cases):
    record = read_wrdata(cases / "attenuator_sp.dat")
    assert record.names == ["frequency", "S_1_1", "S_2_1", "S_1_2", "S_2_2"]

    freq = record.scale("frequency")
    assert len(freq) == 100
    assert freq[0] == 1e9 and freq[-1] == 60e9

    for name, expected in attenuator_s(freq).items():
        values = record.complex(name)
        assert np.max(np.abs(values.imag)) > 0.01
        np.testing.assert_allclose(values, expected, rtol=0, atol=1e-8)


def test_tran_file_columns(cases):
    record = read_wrdata(cases / "supply_tran.dat")
    assert record.names == ["time", "v(rfout)", "v(en)", "v(vdd)", "i(vdd)", "vce_q1"]

    time = record.scale("time")
    assert np.all(np.diff(time) > 0)
    np.testing.assert_allclose(record.real("v(rfout)"), np.sin(2 * np.pi * 24e9 * time), atol=1e-6)
    np.testing.assert_allclose(record.real("i(vdd)"), -0.01, rtol=1e-9)
    assert record.with_prefix("vce_") == ["vce_q1"]


def test_writer_matches_ngspice_layout(cases, tmp_path):
    original = cases / "supply_tran.dat"
    record = read_wrdata(original)
    columns = {column.name: column.values for column in record.columns[1:]}
    copy = write_wrdata(tmp_path / "copy.dat", "time", record.scale("time"), columns)
    assert copy.read_text() == original.read_text()


def test_complex_writer_matches_ngspice_layout(cases, tmp_path):
    original = cases / "attenuator_sp.dat"
    record = read_wrdata(original)
    columns = {column.name: column.values for column in record.columns[1:]}
    copy = write_wrdata(tmp_path / "copy.dat", "frequency", record.scale("frequency"), columns)
    assert copy.read_text() == original.read_text()


def test_repeated_scale_without_singlescale(cases):
    record = read_wrdata(cases / "ac_repeated_scale.dat")
    freq = record.scale("frequency")
    np.testing.assert_allclose(freq, [1e9, 3.16227766e9, 1e10])
    assert record.complex("v(out)")[1] == pytest.approx(5.03281283e-01 - 4.99989233e-01j)
    assert record.complex("i(v1)")[2] == pytest.approx(-1.81600066e-02 - 5.78050964e-03j)


def test_lookup_ignores_case(cases):
    record = read_wrdata(cases / "supply_tran.dat")
    np.testing.assert_array_equal(record.real("V(RFOUT)"), record.real("v(rfout)"))


# REFUSED FILES

def write_text(tmp_path, text):
    path = tmp_path / "case.dat"
    path.write_text(text)
    return path


GOOD_HEADER = " time            v(out)         \n"
GOOD_ROW = " 0.00000000e+00  1.00000000e+00 \n 1.00000000e-09  2.00000000e+00 \n"


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file"),
        ("\n  \n", "empty file"),
        (GOOD_HEADER, "no data"),
        (GOOD_ROW, "no header"),
        (GOOD_HEADER + GOOD_ROW + " 2.00000000e-09 \n", "1 fields where the header names 2"),
        (GOOD_HEADER + GOOD_ROW + " 2.00000000e-09  3.0e-0x \n", "unparsable"),
        (GOOD_HEADER + GOOD_ROW + " 2.00000000e-09  3_0 \n", "unparsable"),
        (GOOD_HEADER + GOOD_ROW + " 2.00000000e-09  1.0 5.0 \n", "3 fields"),
        (GOOD_HEADER + GOOD_ROW + " 2.00000000e-09  nan \n", "not finite"),
        (GOOD_HEADER + GOOD_ROW + " 2.00000000e-09  -inf \n", "not finite"),
        (GOOD_HEADER + GOOD_ROW + " 2.00000000e-09  1.0e999 \n", "out of range"),
        (GOOD_HEADER + GOOD_ROW + "Error: no such vector foo\n", "fields where"),
    ],
)
def test_bad_text_is_refused(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(write_text(tmp_path, text))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        read_wrdata(tmp_path / "absent.dat")


def test_binary_file_is_refused(tmp_path):
    path = tmp_path / "case.dat"
    path.write_bytes(b"\x00\xff\xfe time\n")
    with pytest.raises(MeasureError, match="not a text file"):
        read_wrdata(path)


def test_missing_column_is_refused(tmp_path):
    record = read_wrdata(write_text(tmp_path, GOOD_HEADER + GOOD_ROW))
    with pytest.raises(MeasureError, match="no column 'v\\(in\\)'"):
        record.real("v(in)")


def test_scale_must_be_first_and_advance(tmp_path):
    record = read_wrdata(write_text(tmp_path, GOOD_HEADER + GOOD_ROW))
    with pytest.raises(MeasureError, match="first column"):
        record.scale("frequency")

    backwards = " 0.00000000e+00  1.0 \n 2.0e-09  2.0 \n 1.0e-09  2.0 \n"
    record = read_wrdata(write_text(tmp_path, GOOD_HEADER + backwards))
    with pytest.raises(MeasureError, match="backwards"):
        record.scale("time")

    record = read_wrdata(write_text(tmp_path, GOOD_HEADER + " 0.0  1.0 \n"))
    with pytest.raises(MeasureError, match="at least 2"):
        record.scale("time")


def test_real_and_complex_are_not_mixed(tmp_path, cases):
    record = read_wrdata(write_text(tmp_path, GOOD_HEADER + GOOD_ROW))
    with pytest.raises(MeasureError, match="is real where a complex"):
        record.complex("v(out)")

    record = read_wrdata(cases / "attenuator_sp.dat")
    with pytest.raises(MeasureError, match="is complex where a real"):
        record.real("S_2_1")


def test_repeated_name_with_other_data_is_refused(tmp_path):
    text = " time            a               time            a              \n"
    text += " 0.0  1.0  0.0  1.0 \n 1.0e-9  2.0  1.0e-9  3.0 \n"
    record = read_wrdata(write_text(tmp_path, text))
    np.testing.assert_array_equal(record.scale("time"), [0.0, 1e-9])
    with pytest.raises(MeasureError, match="more than once"):
        record.real("a")

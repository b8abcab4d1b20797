# ==============================================================================
# test_spice_data.py  Reader checks on good and damaged wrdata files
# ==============================================================================
import numpy as np
import pytest

from ta_measure import DataError, read_wrdata, require

GOOD = (" frequency       s_1_1           s_1_1           nf             \n"
        " 1.00000000e+09  2.50000000e-01  0.00000000e+00  3.00000000e+00 \n"
        " 2.00000000e+09  2.00000000e-01 -1.00000000e-01  3.50000000e+00 \n"
        " 4.00000000e+09 -1.50000000e-01  5.00000000e-02  4.00000000e+00 \n")


def write(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    return path


def test_complex_and_real_columns(tmp_path):
    scale, vectors = read_wrdata(write(tmp_path, GOOD))
    assert scale.tolist() == [1e9, 2e9, 4e9]
    assert sorted(vectors) == ["nf", "s_1_1"]
    assert np.iscomplexobj(vectors["s_1_1"])
    assert vectors["s_1_1"].tolist() == [0.25, 0.2 - 0.1j, -0.15 + 0.05j]
    assert not np.iscomplexobj(vectors["nf"])
    assert vectors["nf"].tolist() == [3.0, 3.5, 4.0]


def test_scale_name_and_require(tmp_path):
    path = write(tmp_path, GOOD)
    read_wrdata(path, scale_name="frequency")
    with pytest.raises(DataError, match="scale"):
        read_wrdata(path, scale_name="time")
    vectors = read_wrdata(path)[1]
    with pytest.raises(DataError, match="s_2_1"):
        require(vectors, "s_1_1", "s_2_1")


@pytest.mark.parametrize("text, message", [
    (GOOD[:-20] + "\n", "columns"),
    (GOOD[:-2], "truncated"),
    (GOOD.replace("2.00000000e-01 -1", "2.0000O000e-01 -1"), "not a number"),
    (GOOD.replace("3.50000000e+00", "3.5000000e+0x"), "not a number"),
    ("", "empty"),
    ("   \n\n", "empty"),
    (GOOD.splitlines(True)[0], "rows"),
    ("".join(GOOD.splitlines(True)[1:]), "no header"),
    (GOOD.replace("3.50000000e+00", "nan"), "nan"),
    (GOOD.replace("3.50000000e+00", "-inf"), "inf"),
    (GOOD.replace("3.50000000e+00", "1e999"), "range"),
    (GOOD.replace("3.50000000e+00", "3_5"), "not a number"),
    (GOOD.replace(" 4.00000000e+09", " 2.00000000e+09"), "increasing"),
    (GOOD.replace(" 4.00000000e+09", " 1.50000000e+09"), "increasing"),
    (GOOD.replace("nf  ", "s_1_1"), "twice"),
])
def test_damaged_file_fails(tmp_path, text, message):
    with pytest.raises(DataError, match=message):
        read_wrdata(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        read_wrdata(tmp_path / "absent.dat")


def test_minimum_rows(tmp_path):
    path = write(tmp_path, GOOD)
    assert read_wrdata(path, min_rows=3)[0].size == 3
    with pytest.raises(DataError, match="at least 4"):
        read_wrdata(path, min_rows=4)

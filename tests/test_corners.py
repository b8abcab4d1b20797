# ==============================================================================
# test_corners.py  Worst-corner picking and values.csv reading
# ==============================================================================
import pytest

from ta_measure import DataError, read_values, worst

PAIRS = [("tt", 10.0), ("ss", 8.5), ("ff", 11.2)]


@pytest.mark.parametrize("pairs", [PAIRS, PAIRS[::-1]])
def test_worst_in_both_orders(pairs):
    assert worst(pairs, "min") == ("ss", 8.5)
    assert worst(pairs, "max") == ("ff", 11.2)


def test_ties_keep_first():
    pairs = [("tt", 1.0), ("ss", 1.0), ("ff", 1.0)]
    assert worst(pairs, "min") == ("tt", 1.0)
    assert worst(pairs, "max") == ("tt", 1.0)


def test_bad_limit_or_empty_fails():
    with pytest.raises(DataError):
        worst(PAIRS, "typ")
    with pytest.raises(DataError):
        worst([], "min")


def write_csv(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_values_csv(tmp_path):
    path = write_csv(tmp_path, ["s21_2g_db,tt,12.1,dB,top.sp", "s11_max_db,tt,-14,dB,top.sp",
                                "s21_2g_db,ss,11.4,dB,top.sp", "s11_max_db,ss,-12.5,dB,top.sp",
                                "s21_2g_db,ff,12.9,dB,top.sp", "s11_max_db,ff,-16,dB,top.sp"])
    picked = read_values(path, {"s21_2g_db": "min", "s11_max_db": "max"})
    assert picked == {"s21_2g_db": ("ss", 11.4), "s11_max_db": ("ss", -12.5)}


@pytest.mark.parametrize("lines, message", [
    (["s21_2g_db,tt,abc,dB,top.sp"], "not a number"),
    (["s21_2g_db,tt,,dB,top.sp"], "not a number"),
    (["s21_2g_db,tt,nan,dB,top.sp"], "not a number"),
    (["s21_2g_db,tt,12,dB"], "fields"),
    (["other,tt,12,dB,top.sp"], "no limit"),
    ([], "no values"),
])
def test_bad_values_csv_fails(tmp_path, lines, message):
    with pytest.raises(DataError, match=message):
        read_values(write_csv(tmp_path, lines), {"s21_2g_db": "min"})


def test_values_csv_header_and_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ns21_2g_db,12\n")
    with pytest.raises(DataError, match="header"):
        read_values(path, {"s21_2g_db": "min"})
    with pytest.raises(DataError, match="cannot read"):
        read_values(tmp_path / "absent.csv", {"s21_2g_db": "min"})

import pytest

from rocksalt.compiler.pattern import PatternError, parse


@pytest.mark.parametrize("text, ratio, column", [
    ("DABBAD/DBAAB", "1:1", "column 6"),      # rows of unequal length
    ("DABBAD//DBAABD", "1:1", "column 1"),    # empty row
    ("DABBAD/", "1:1", "column 1"),           # trailing empty row
    ("DAbBAD/DBAABD", "1:1", "column 3"),     # lower-case letter
    ("DAB1AD/DBAABD", "1:1", "column 4"),     # digit
    ("DAB AD/DBAABD", "1:1", "column 4"),     # blank
    ("DAABAD/DBAABD", "1:1", "column 4"),     # five A, three B against 1:1
    ("DBBABBD/DBBABBD", "1:3", "column 2"),   # 2 A and 8 B stated as 1:3, B first in column 2
    ("DBBABBD/DBBABBD", "1:1:1", "column 1"), # three parts for two devices
    ("DDDD/DDDD", "1:1", "column 1"),         # dummies only
    ("", "1:1", "column 1"),                  # nothing
])
def test_every_error_names_pattern_and_column(text, ratio, column):
    with pytest.raises(PatternError) as caught:
        parse(text, ratio)
    message = str(caught.value)
    assert repr(text) in message
    assert column in message


@pytest.mark.parametrize("ratio", ["1:x", "0:1", "1:-2", ""])
def test_garbled_ratio_fails(ratio):
    with pytest.raises(PatternError, match="ratio"):
        parse("DBBABBD/DBBABBD", ratio)


def test_common_centroid_pattern():
    # DABBAD over DBAABD, top row at grid row 1:
    #   A at (1,1) (4,1) (2,0) (3,0): x = 10/4 = 2.5, y = 2/4 = 0.5
    #   B at (2,1) (3,1) (1,0) (4,0): x = 2.5, y = 0.5
    pattern = parse("DABBAD/DBAABD")
    assert pattern.centroid("A") == (2.5, 0.5)
    assert pattern.centroid("B") == (2.5, 0.5)
    assert pattern.count("A") == pattern.count("B") == 4
    assert pattern.count("D") == 4


def test_interdigitated_pattern():
    # AABB: A at columns 0 and 1, B at 2 and 3, so A sits two pitches left of B
    pattern = parse("AABB")
    assert pattern.centroid("A") == (0.5, 0.0)
    assert pattern.centroid("B") == (2.5, 0.0)


def test_rows_read_top_first():
    # AAB over BBA: A at (0,1) (1,1) (2,0), y = 2/3; B at (2,1) (0,0) (1,0), y = 1/3.
    # Reading the rows bottom first would swap the two.
    pattern = parse("AAB/BBA")
    ax, ay = pattern.centroid("A")
    bx, by = pattern.centroid("B")
    assert (ax, bx) == (1.0, 1.0)
    assert ay == pytest.approx(2 / 3)
    assert by == pytest.approx(1 / 3)


def test_one_to_n_ratio():
    pattern = parse("DBBABBD/DBBABBD", "1:4")
    assert pattern.ratio == (1, 4)
    assert pattern.centroid("A") == (3.0, 0.5)
    assert pattern.centroid("B") == (3.0, 0.5)


@pytest.mark.parametrize("series", [0, -1, 1.5, "2", True])
def test_bad_series_fails(series):
    with pytest.raises(PatternError, match="series") as caught:
        parse("DABBAD/DBAABD", "1:1", series)
    assert "column 1" in str(caught.value)


def test_series_is_kept():
    assert parse("ABBA", "1:1", 3).series == 3


def test_common_centroid_groups():
    assert parse("DABBAD/DBAABD").common_centroid_groups() == [["A", "B"]]
    assert parse("AABB").common_centroid_groups() == []
    assert parse("DABCCBAD/DCBAABCD", "1:1:1").common_centroid_groups() == [["A", "B", "C"]]


# RATIOS

@pytest.mark.parametrize("ratio", [
    "1_0:1",         # int() reads 10
    "+1: 1",         # int() reads 1 and 1
    " 1:4",
    "1:4 ",
    "1:4\n",
    "\u0661:\u0664",  # Arabic-Indic digits
    "\uff11:4",       # fullwidth one
    "1::4",
    ":1:4",
    "1.0:4",
    "0:4",
    "1:00",
    4,
    None,
])
def test_garbled_ratio_names_pattern_and_ratio(ratio):
    with pytest.raises(PatternError) as caught:
        parse("DBBABBD/DBBABBD", ratio)
    message = str(caught.value)
    assert repr("DBBABBD/DBBABBD") in message
    assert f"ratio {ratio!r}" in message
    assert "column 1" in message


def test_leading_zero_is_a_plain_digit_string():
    assert parse("DBBABBD/DBBABBD", "01:4").ratio == (1, 4)


# 15 A and 15 B stated as 11:11 is 1:1; the old test of count against counts[0] / parts[0] * part
# missed it by rounding (15 / 11 * 11 = 14.999999999999998), and so did 11:22 and 22:11.
FIFTEEN_EACH = "ABABABABABABABA/BABABABABABABAB"
FIFTEEN_THIRTY = "ABBABBABBABBABB/ABBABBABBABBABB/ABBABBABBABBABB"
THIRTY_FIFTEEN = FIFTEEN_THIRTY.translate(str.maketrans("AB", "BA"))


@pytest.mark.parametrize("text, ratio, counts", [
    (FIFTEEN_EACH, "11:11", (15, 15)),
    (FIFTEEN_THIRTY, "11:22", (15, 30)),
    (THIRTY_FIFTEEN, "22:11", (30, 15)),
])
def test_ratio_compared_in_whole_numbers(text, ratio, counts):
    pattern = parse(text, ratio)
    assert (pattern.count("A"), pattern.count("B")) == counts
    assert pattern.ratio == tuple(int(part) for part in ratio.split(":"))


@pytest.mark.parametrize("text, ratio, device", [
    ("ABABABABABABABA/BABABABABABABAA", "11:11", "B"),  # 16 A, 14 B
    ("ABABABABABABABB/BABABABABABABAB", "11:11", "B"),  # 14 A, 16 B
    (FIFTEEN_THIRTY, "22:11", "B"),
    (THIRTY_FIFTEEN, "11:22", "B"),
])
def test_counts_just_off_the_ratio_fail(text, ratio, device):
    with pytest.raises(PatternError, match=f"device {device} has .* ratio {ratio} .* column"):
        parse(text, ratio)

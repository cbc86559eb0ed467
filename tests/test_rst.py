import pytest

from lullcarry import rst


def test_columns_are_as_wide_as_their_widest_cell():
    lines = rst.simple_table(["a", "long header"], [["wide cell", "1"], ["x", "22"]], caption="Two rows")
    assert lines == [
        ".. table:: Two rows",
        "",
        "   =========  ===========",
        "   a          long header",
        "   =========  ===========",
        "   wide cell  1",
        "   x          22",
        "   =========  ===========",
    ]


def test_without_caption_the_table_stands_at_the_margin():
    assert rst.simple_table(["a", "b"], [[1, 2.5]]) == ["=  ===", "a  b", "=  ===", "1  2.5", "=  ==="]


def test_a_row_of_another_length_fails():
    with pytest.raises(ValueError, match="other than 2 cells"):
        rst.simple_table(["a", "b"], [["1"]])

import pytest

from measure.raw import MeasureError
from measure.worst import worst


@pytest.mark.parametrize("sense, expected", [("min", -1.5), ("max", 4.0)])
def test_order_does_not_matter(sense, expected):
    assert worst([4.0, -1.5], sense) == expected
    assert worst([-1.5, 4.0], sense) == expected
    assert worst([0.5, 4.0, -1.5], sense) == expected
    assert worst((value for value in [-1.5, 0.5, 4.0]), sense) == expected


def test_unknown_sense():
    with pytest.raises(MeasureError, match="sense"):
        worst([1.0, 2.0], "typ")


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_bad_values(values):
    with pytest.raises(MeasureError):
        worst(values, "min")

import pytest

from pacsink import capacitance


# FREE STRETCHES OF AN EDGE
@pytest.mark.parametrize("low, high, left", [
    (3.0, 5.0, [(0.0, 3.0), (5.0, 10.0)]),
    (-2.0, 4.0, [(4.0, 10.0)]),
    (0.0, 4.0, [(4.0, 10.0)]),
    (7.0, 10.0, [(0.0, 7.0)]),
    (7.0, 12.0, [(0.0, 7.0)]),
    (0.0, 10.0, []),
    (-1.0, 11.0, []),
    (12.0, 15.0, [(0.0, 10.0)]),
    (-5.0, -1.0, [(0.0, 10.0)]),
])
def test_remove_from_one_stretch(low, high, left):
    assert capacitance._remove([(0.0, 10.0)], low, high) == left


def test_remove_across_two_stretches():
    assert capacitance._remove([(0.0, 2.0), (4.0, 8.0)], 1.0, 5.0) == [(0.0, 1.0), (5.0, 8.0)]
    assert capacitance._remove([(0.0, 2.0), (4.0, 8.0)], 2.0, 4.0) == [(0.0, 2.0), (4.0, 8.0)]


def test_remove_just_inside_and_past_an_end():
    assert capacitance._remove([(0.0, 10.0)], 1e-9, 5.0) == [(0.0, 1e-9), (5.0, 10.0)]
    assert capacitance._remove([(0.0, 10.0)], -1e-9, 5.0) == [(5.0, 10.0)]
    assert capacitance._remove([(0.0, 10.0)], 5.0, 10.0 - 1e-9) == [(0.0, 5.0), (10.0 - 1e-9, 10.0)]
    assert capacitance._remove([(0.0, 10.0)], 5.0, 10.0 + 1e-9) == [(0.0, 5.0)]


def test_cut_keeps_the_overlap():
    assert list(capacitance._cut([(0.0, 3.0), (5.0, 10.0)], 2.0, 6.0)) == [(2.0, 3.0), (5.0, 6.0)]
    assert list(capacitance._cut([(0.0, 3.0)], 3.0, 6.0)) == []


def test_remove_with_a_missing_limit_fails():
    with pytest.raises(TypeError):
        capacitance._remove([(0.0, 10.0)], None, 5.0)

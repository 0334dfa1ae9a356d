import pytest

from limber.char import waves


@pytest.mark.parametrize("direction, values", [("rise", [0.0, 0.5, 1.0]), ("fall", [1.0, 0.5, 0.0])])
def test_sample_on_the_level_is_the_crossing(direction, values):
    assert waves.crossing([0.0, 1.0, 2.0], values, 0.5, direction) == 1.0
    assert waves.crossing([0.0, 1.0, 2.0], values, 0.5, direction, after=1.0) == 1.0


@pytest.mark.parametrize("direction, values", [("rise", [0.0, 0.5, 0.5, 1.0]), ("fall", [1.0, 0.5, 0.5, 0.0])])
def test_wave_resting_on_the_level_crosses_where_it_arrives(direction, values):
    assert waves.crossing([0.0, 1.0, 2.0, 3.0], values, 0.5, direction) == 1.0

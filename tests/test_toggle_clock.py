import pytest

from limber import sdc


def test_toggle_clock_ramps_with_middles_on_the_edges():
    cycles = 3
    points = sdc.clock_pwl(cycles)
    times = [t for t, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))

    ramps = [(t0, t1, v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0]
    edges = []
    for k in range(1, cycles + 1):
        edges += [(k * sdc.PERIOD, 1), (k * sdc.PERIOD + sdc.PERIOD / 2, 0)]
    assert len(ramps) == len(edges)
    for (start, end, level), (edge, expected) in zip(ramps, edges):
        assert level == expected
        assert end - start == pytest.approx(sdc.CLOCK_RAMP)
        assert (start + end) / 2 == pytest.approx(edge)

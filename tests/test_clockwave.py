from pathlib import Path

from bulrush import clockwave


def test_ramp_times_rise_and_period_matches_the_bit_grid():
    points = clockwave.ramp_points()
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    starts = [time for (time, level), (_, after) in zip(points, points[1:]) if level == 1.0 and after < 1.0]
    assert len(starts) == clockwave.PERIODS
    assert abs(starts[0] - clockwave.FIRST_EDGE) < 1e-15
    assert max(abs(later - earlier - clockwave.PERIOD) for earlier, later in zip(starts, starts[1:])) < 1e-15
    # four samples a bit at 500 kb/s
    assert clockwave.PERIOD * 4 == 2e-6


def test_ramp_falls_once_and_rises_once_a_period():
    levels = [level for _, level in clockwave.ramp_points(3)]
    falls = sum(1 for earlier, later in zip(levels, levels[1:]) if earlier == 1.0 and later < 1.0)
    rises = sum(1 for earlier, later in zip(levels, levels[1:]) if earlier < 1.0 and later == 1.0)
    assert (falls, rises) == (3, 3)


def test_fine_points_cover_every_decision():
    points = clockwave.ramp_points()
    for period in (0, 1, clockwave.PERIODS - 1):
        edge = clockwave.FIRST_EDGE + period * clockwave.PERIOD
        fine = [time - edge for time, _ in points if edge < time <= edge + clockwave.FINE_SPAN + 1e-15]
        assert len(fine) == round(clockwave.FINE_SPAN / clockwave.FINE_STEP)
        assert max(later - earlier for earlier, later in zip(fine, fine[1:])) < 1.01 * clockwave.FINE_STEP


def test_clock_outlasts_the_longest_bench():
    assert clockwave.FIRST_EDGE + (clockwave.PERIODS - 1) * clockwave.PERIOD > 78.7e-6


def test_committed_clock_deck_is_the_generated_one():
    assert Path("benches/clock.sp").read_text() == clockwave.deck()

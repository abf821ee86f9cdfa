import math

import numpy as np
import pytest

from hisens import grid

# hd inv_8 index vectors, which the refinement starts from
TRANSITIONS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOADS = [0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547]


def plane(x, y):
    """Exactly bilinear, so interpolation on any grid reproduces it."""
    return 0.2 + 0.3 * x + 2.0 * y + 1.5 * x * y


def small(x, y):
    """Under 40 ps everywhere, so the 2 ps floor sets the rule."""
    return 0.005 + 0.01 * x + 0.02 * y


class Recorder:
    """Playback of made-up functions per table, with bumps at chosen points."""

    def __init__(self, functions, bumps=None):
        self.functions = functions
        self.bumps = bumps or {}
        self.calls = []

    def __call__(self, points):
        self.calls.append(list(points))
        return {p: {table: f(*p) + self.bumps.get((p, table), 0.0)
                    for table, f in self.functions.items()} for p in points}

    def requested(self):
        return [p for call in self.calls for p in call]


def midpoint(index, k):
    return (index[k] + index[k + 1]) / 2


def bump_for(value, ratio, share=0.3, pct=5.0, floor=0.002):
    """Bump d with d = ratio * allowed(value + d), on the branch of the rule that applies.

    Once the bumped point is on the grid its neighbours see half the bump, so
    under the floor, where the allowance is the same everywhere, a ratio under
    2 draws exactly one point.
    """
    if pct / 100 * abs(value + floor) < floor:
        return ratio * share * floor
    rate = ratio * share * pct / 100
    return rate * value / (1 - rate)


# bilinear

CORNERS = [[1.0, 2.0, 4.0], [3.0, 7.0, 5.0], [6.0, 8.0, 13.0]]


def test_bilinear_last_interval_off_grid_in_both_axes():
    # tx = 0.75 between 1 and 3, ty = 0.25 between 2 and 6:
    # 0.25*0.75*7 + 0.75*0.75*8 + 0.25*0.25*5 + 0.75*0.25*13 = 8.5625
    assert grid.bilinear([0, 1, 3], [0, 2, 6], CORNERS, 2.5, 3.0) == pytest.approx(8.5625)


def test_bilinear_first_interval_and_grid_points():
    assert grid.bilinear([0, 1, 3], [0, 2, 6], CORNERS, 0.5, 1.0) == pytest.approx(3.25)
    assert grid.bilinear([0, 1, 3], [0, 2, 6], CORNERS, 3.0, 6.0) == 13.0
    assert grid.bilinear([0, 1, 3], [0, 2, 6], CORNERS, 0.0, 0.0) == 1.0


@pytest.mark.parametrize("x, y", [(3.001, 1.0), (-0.001, 1.0), (1.0, 6.001), (1.0, -0.001)])
def test_bilinear_outside_table_raises(x, y):
    with pytest.raises(grid.GridError):
        grid.bilinear([0, 1, 3], [0, 2, 6], CORNERS, x, y)


def test_bilinear_wrong_shape_raises():
    with pytest.raises(grid.GridError):
        grid.bilinear([0, 1, 3], [0, 2], CORNERS, 1.0, 1.0)


def test_allowed_limit_on_both_branches():
    assert grid.allowed(0.1) == pytest.approx(0.3 * 0.005)
    assert grid.allowed(-0.01) == pytest.approx(0.3 * 0.002)


# refinement

def test_exact_table_adds_nothing_and_plays_once():
    playback = Recorder({"cell_rise": plane})
    result = grid.refine(TRANSITIONS, LOADS, playback)
    assert result.added == ([], []) and result.leftover == []
    # grid points, then candidates
    assert len(playback.calls) == 2
    assert len(playback.calls[0]) == 7 * 7
    assert result.played == 7 * 7 + 6 * 7 * 2 + 6 * 6
    assert result.values["cell_rise"][6, 6] == pytest.approx(plane(1.5, 1.03547))


def test_bend_draws_points_only_where_the_rule_fails():
    def bend(x, y):
        return plane(x, y) + 0.5 * max(0.0, x - 0.4)

    result = grid.refine(TRANSITIONS, LOADS, Recorder({"cell_fall": bend}))
    assert result.added[0] and not result.added[1]
    assert all(0.282311 < x < 0.650743 for x in result.added[0])
    assert result.leftover == []
    assert len(result.index_1) == 7 + len(result.added[0])


@pytest.mark.parametrize("function", [plane, small])
@pytest.mark.parametrize("ratio, grows", [(1.001, True), (0.999, False)])
def test_rule_limit_just_past_and_just_inside(function, ratio, grows):
    point = (midpoint(TRANSITIONS, 2), LOADS[3])
    value = function(*point)
    bump = bump_for(value, ratio)
    assert bump / grid.allowed(value + bump) == pytest.approx(ratio, rel=1e-9)

    playback = Recorder({"cell_rise": function}, {(point, "cell_rise"): bump})
    result = grid.refine(TRANSITIONS, LOADS, playback)
    assert result.added == (([point[0]], []) if grows else ([], []))
    assert result.leftover == []


@pytest.mark.parametrize("first, second", [(1.8, 1.4), (1.4, 1.8)])
def test_worse_of_two_candidates_is_added_first(first, second):
    one = (midpoint(TRANSITIONS, 1), LOADS[2])
    two = (midpoint(TRANSITIONS, 4), LOADS[5])
    bumps = {(one, "cell_rise"): bump_for(small(*one), first),
             (two, "cell_rise"): bump_for(small(*two), second)}
    result = grid.refine(TRANSITIONS, LOADS, Recorder({"cell_rise": small}, bumps))
    expected = [one[0], two[0]] if first > second else [two[0], one[0]]
    assert result.added == (expected, [])


def test_centre_adds_both_coordinates():
    centre = (midpoint(TRANSITIONS, 3), midpoint(LOADS, 3))
    bumps = {(centre, "cell_rise"): bump_for(small(*centre), 1.5)}
    result = grid.refine(TRANSITIONS, LOADS, Recorder({"cell_rise": small}, bumps))
    assert result.added == ([centre[0]], [centre[1]])


@pytest.mark.parametrize("rise, transition", [(2.0, 3.0), (3.0, 2.0)])
def test_worst_table_at_a_point_leads_the_leftover(rise, transition):
    point = (midpoint(TRANSITIONS, 2), LOADS[1])
    bumps = {(point, "cell_rise"): bump_for(plane(*point), rise),
             (point, "rise_transition"): bump_for(plane(*point), transition)}
    playback = Recorder({"cell_rise": plane, "rise_transition": plane}, bumps)
    result = grid.refine(TRANSITIONS, LOADS, playback, limit=7)
    assert result.added == ([], [])
    worse = "cell_rise" if rise > transition else "rise_transition"
    assert [entry.table for entry in result.leftover][0] == worse
    assert result.leftover[0].ratio == pytest.approx(max(rise, transition), rel=1e-6)
    assert result.tables_over == ["cell_rise", "rise_transition"]


def test_axis_limit_stops_refinement_and_reports_leftover():
    def ripple(x, y):
        return 0.1 + 0.05 * math.sin(60 * x) + y

    playback = Recorder({"cell_fall": ripple, "fall_transition": plane})
    result = grid.refine(TRANSITIONS, LOADS, playback)
    assert len(result.index_1) == 16
    assert result.leftover and result.tables_over == ["cell_fall"]
    assert all(entry.ratio > 1 for entry in result.leftover)

    requested = playback.requested()
    assert len(requested) == len(set(requested)) == result.played
    # the first pass plays grid and candidates apart, later passes find their grid points played
    assert len(playback.calls) == result.passes + 1


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), "fast"])
def test_bad_playback_value_raises(bad):
    point = (midpoint(TRANSITIONS, 0), LOADS[0])

    def playback(points):
        found = Recorder({"cell_rise": plane})(points)
        if point in found:
            found[point]["cell_rise"] = bad
        return found

    with pytest.raises(grid.GridError):
        grid.refine(TRANSITIONS, LOADS, playback)


def test_missing_point_or_table_raises():
    def drops_point(points):
        found = Recorder({"cell_rise": plane})(points)
        del found[points[-1]]
        return found

    def drops_table(points):
        found = Recorder({"cell_rise": plane, "rise_transition": plane})(points)
        del found[points[-1]]["rise_transition"]
        return found

    for playback in (drops_point, drops_table):
        with pytest.raises(grid.GridError):
            grid.refine(TRANSITIONS, LOADS, playback)


@pytest.mark.parametrize("index", [[0.1], [0.1, 0.1, 0.2], [0.2, 0.1], [0.1, float("nan")]])
def test_bad_index_raises(index):
    with pytest.raises(grid.GridError):
        grid.refine(index, LOADS, Recorder({"cell_rise": plane}))


def test_values_follow_the_final_grid():
    def bend(x, y):
        return plane(x, y) + 0.5 * max(0.0, y - 0.05)

    result = grid.refine(TRANSITIONS, LOADS, Recorder({"cell_rise": bend}))
    assert result.added[1]
    expected = np.array([[bend(x, y) for y in result.index_2] for x in result.index_1])
    assert np.array_equal(result.values["cell_rise"], expected)


# screen

@pytest.mark.parametrize("near, sample", [
    (0.0, 0.1), (-0.7, 0.1), (math.nan, 0.1), (math.inf, 0.1),
    (0.7, -0.001), (0.7, 1.001), (0.7, math.nan),
])
def test_bad_screen_raises(near, sample):
    with pytest.raises(grid.GridError):
        grid.Screen(near=near, sample=sample)


@pytest.mark.parametrize("near, sample", [(1e-9, 0.0), (0.7, 1.0)])
def test_screen_just_inside_its_checks(near, sample):
    assert grid.Screen(near=near, sample=sample).sample == sample


SPREAD = [(x, y) for x in np.linspace(0.01, 1.5, 50) for y in np.geomspace(0.0005, 1.0, 50)]


def test_sampled_is_fixed_by_point_and_seed():
    first = [grid.Screen(sample=0.3).sampled(point) for point in SPREAD]
    again = [grid.Screen(sample=0.3).sampled(point) for point in reversed(SPREAD)]
    assert first == again[::-1]
    other = [grid.Screen(sample=0.3, seed=11).sampled(point) for point in SPREAD]
    assert other != first


@pytest.mark.parametrize("seed", [7, 11])
def test_another_seed_draws_another_sample(seed):
    # the two draws are independent, so about half of a 0.5 sample differs
    ours = np.array([grid.Screen(sample=0.5).sampled(point) for point in SPREAD])
    theirs = np.array([grid.Screen(sample=0.5, seed=seed).sampled(point) for point in SPREAD])
    assert np.mean(ours != theirs) == pytest.approx(0.5, abs=0.05)


@pytest.mark.parametrize("sample", [0.1, 0.3, 0.7])
def test_sampled_share(sample):
    share = np.mean([grid.Screen(sample=sample).sampled(point) for point in SPREAD])
    assert share == pytest.approx(sample, abs=0.03)


def test_sampled_ends():
    assert not any(grid.Screen(sample=0.0).sampled(point) for point in SPREAD)
    assert all(grid.Screen(sample=1.0).sampled(point) for point in SPREAD)


# predicted error

def test_predicted_error_of_a_parabola():
    # f = a x^2 + linear terms misses by a h^2 / 4 = h^2 f'' / 8 in the middle of any interval
    a = 0.7
    index_1 = np.array([0.0, 1.0, 3.0, 4.0, 6.0])
    index_2 = np.array([0.0, 0.5, 1.5, 2.0])

    def f(x, y):
        return a * x ** 2 - 0.3 * x + 2.0 * y + 0.1

    values = np.array([[f(x, y) for y in index_2] for x in index_1])
    along_1, along_2, centre = grid.predicted_errors(index_1, index_2, values)

    assert along_1.shape == (4, 4) and along_2.shape == (5, 3) and centre.shape == (4, 3)
    assert np.allclose(along_1[1], a * 2.0 ** 2 / 4)
    assert np.allclose(along_1[2], a * 1.0 ** 2 / 4)
    missed = abs(f(2.0, 0.5) - grid.bilinear(index_1, index_2, values, 2.0, 0.5))
    assert along_1[1, 1] == pytest.approx(missed)
    assert np.allclose(along_2, 0.0, atol=1e-12)
    assert np.allclose(centre[1], a * 2.0 ** 2 / 4)


def test_three_point_axis_plays_every_candidate():
    # end points of a three-point axis have no second difference, so nothing is screened out
    index = [0.01, 0.1, 1.0]
    playback = Recorder({"cell_rise": plane})
    result = grid.refine(index, index, playback, screen=grid.Screen(sample=0.0))
    assert result.skipped == 0 and result.played == 9 + 2 * 3 * 2 + 4


@pytest.mark.parametrize("sample, skipped", [(0.0, 6 * 7 * 2 + 6 * 6), (1.0, 0)])
def test_screen_counts_on_an_exact_table(sample, skipped):
    playback = Recorder({"cell_rise": plane})
    result = grid.refine(TRANSITIONS, LOADS, playback, screen=grid.Screen(sample=sample))
    assert result.skipped == skipped
    assert result.sampled == 6 * 7 * 2 + 6 * 6 - skipped
    assert result.played == 7 * 7 + result.sampled
    assert len(playback.calls[0]) == 7 * 7
    assert result.added == ([], []) and result.missed == []


def test_curvature_in_one_region_plays_only_there():
    def curl(x, y):
        return plane(x, y) + 2.0 * max(0.0, x - 0.3) ** 2

    screened = Recorder({"cell_rise": curl})
    result = grid.refine(TRANSITIONS, LOADS, screened, screen=grid.Screen(sample=0.0))
    full = grid.refine(TRANSITIONS, LOADS, Recorder({"cell_rise": curl}))

    assert result.added[0] and all(x > 0.3 for x in result.added[0])
    assert np.array_equal(result.index_1, full.index_1)
    assert np.array_equal(result.index_2, full.index_2)
    # flat up to 0.282 ns, so the second differences see no curve below 0.122 ns
    candidates = [p for call in screened.calls[1:] for p in call]
    assert candidates and all(p[0] > TRANSITIONS[3] for p in candidates)
    assert result.played < full.played


@pytest.mark.parametrize("sample, found", [(0.0, False), (1.0, True)])
def test_bump_the_grid_cannot_see_is_found_by_the_sample(sample, found):
    point = (midpoint(TRANSITIONS, 2), LOADS[3])
    bumps = {(point, "cell_rise"): bump_for(plane(*point), 1.5)}
    playback = Recorder({"cell_rise": plane}, bumps)
    result = grid.refine(TRANSITIONS, LOADS, playback, screen=grid.Screen(sample=sample))

    assert (point in playback.requested()) is found
    assert result.added == (([point[0]], []) if found else ([], []))
    assert result.missed == ([point] if found else [])
    assert result.leftover == []


@pytest.mark.parametrize("scale, played", [(1.000001, False), (0.999999, True)])
def test_near_decides_which_candidate_plays(scale, played):
    def bowl(x, y):
        return plane(x, y) + 0.2 * x ** 2

    point = (midpoint(TRANSITIONS, 2), LOADS[3])
    index_1, index_2 = np.array(TRANSITIONS), np.array(LOADS)
    values = np.array([[bowl(x, y) for y in index_2] for x in index_1])
    along_1, _, _ = grid.predicted_errors(index_1, index_2, values)
    estimate = grid.bilinear(index_1, index_2, values, *point)
    ratio = along_1[2, 3] / grid.allowed(estimate)

    playback = Recorder({"cell_rise": bowl})
    grid.refine(TRANSITIONS, LOADS, playback, screen=grid.Screen(near=scale * ratio, sample=0.0))
    candidates = playback.calls[1] if len(playback.calls) > 1 else []
    assert (point in candidates) is played


# Curvature of an interval

def test_interval_curvature_reaches_the_points_next_to_its_ends():
    curve = np.array([np.inf, 0.0, 0.0, 5.0, 0.0, 0.0, 0.0, np.inf])[:, None]
    found = grid.interval_curvature(curve).ravel()
    # point 3 is an end of intervals 2 and 3 and next to an end of intervals 1 and 4;
    # interval 1 and interval 5 reach an unknown end point as well
    assert list(found) == [np.inf, np.inf, 5.0, 5.0, 5.0, np.inf, np.inf]


@pytest.mark.parametrize("spike", [2, 4])
def test_interval_curvature_takes_the_largest(spike):
    curve = np.zeros((8, 1))
    curve[spike] = 3.0
    curve[3] = 1.0
    found = grid.interval_curvature(curve).ravel()
    assert found[spike - 1] == 3.0 and found[spike] == 3.0
    assert found[0] == (3.0 if spike == 2 else 0.0)
    assert found[1] == (3.0 if spike == 2 else 1.0)


# A miss of the screen puts the next pass on every candidate

class OneSample(grid.Screen):
    """A screen whose sample is exactly one point."""

    def __init__(self, point):
        super().__init__(sample=0.0)
        object.__setattr__(self, "point", point)

    def sampled(self, point):
        return point == self.point


def test_a_sampled_miss_plays_every_candidate_of_the_next_pass():
    point = (midpoint(TRANSITIONS, 2), LOADS[3])
    bumps = {(point, "cell_rise"): bump_for(plane(*point), 1.5)}
    playback = Recorder({"cell_rise": plane}, bumps)
    result = grid.refine(TRANSITIONS, LOADS, playback, screen=OneSample(point))

    assert result.missed == [point] and result.full_passes == 1
    assert result.added == ([point[0]], [])
    # the second pass plays every candidate of the grid that holds the added transition
    index_1 = sorted(TRANSITIONS + [point[0]])
    every = {p for p, _ in grid.candidates(index_1, LOADS)}
    assert every <= set(playback.requested())


def test_no_miss_keeps_the_screen_on():
    playback = Recorder({"cell_rise": plane})
    result = grid.refine(TRANSITIONS, LOADS, playback, screen=OneSample((0.0, 0.0)))
    assert result.full_passes == 0 and result.missed == []
    assert len(set(playback.requested())) == 7 * 7

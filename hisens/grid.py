"""Refining the index grid of Liberty tables from playback alone.

Every pass compares bilinear interpolation of the grid with a playback value
at edge mid-points and cell centres, and adds the coordinates of the worst
point whose error exceeds share * max(pct of playback, floor). Refinement ends
when no point is over the rule or an axis holds `limit` points. Several tables
share one grid, and a point's error is the worst over them. With a Screen,
a candidate is played only where the grid's own second differences predict an
error near the rule, or where a fixed, seeded sample picks it.
"""

import hashlib
import math
import struct
from dataclasses import dataclass, field

import numpy as np

KINDS = ("index_1 edge", "index_2 edge", "centre")


class GridError(Exception):
    pass


def axis(index, what):
    try:
        values = [float(v) for v in index]
    except (TypeError, ValueError) as err:
        raise GridError(f"{what} is not a vector of numbers") from err
    if len(values) < 2:
        raise GridError(f"{what} needs at least two points, has {len(values)}")
    if not all(math.isfinite(v) for v in values):
        raise GridError(f"{what} holds a value that is not finite")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise GridError(f"{what} is not strictly increasing")
    return values


def interval(index, value, what):
    if not index[0] <= value <= index[-1]:
        raise GridError(f"{value} is outside {what} [{index[0]}, {index[-1]}]")
    return min(int(np.searchsorted(index, value, side="right")) - 1, len(index) - 2)


def bilinear(index_1, index_2, values, x, y):
    """Bilinear interpolation inside the table; GridError for a point outside it."""
    index_1 = np.asarray(axis(index_1, "index_1"))
    index_2 = np.asarray(axis(index_2, "index_2"))
    values = np.asarray(values, dtype=float)
    if values.shape != (index_1.size, index_2.size):
        raise GridError(f"values have shape {values.shape}, indices {index_1.size} x {index_2.size}")
    i = interval(index_1, x, "index_1")
    j = interval(index_2, y, "index_2")
    tx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    ty = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - tx) * (1 - ty) * values[i, j] + tx * (1 - ty) * values[i + 1, j]
                 + (1 - tx) * ty * values[i, j + 1] + tx * ty * values[i + 1, j + 1])


def bilinear_many(index_1, index_2, values, xs, ys):
    """bilinear at many points inside a checked table, as one array."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if (np.any(xs < index_1[0]) or np.any(xs > index_1[-1]) or np.any(ys < index_2[0])
            or np.any(ys > index_2[-1])):
        raise GridError("a point lies outside the table")
    i = np.minimum(np.searchsorted(index_1, xs, side="right") - 1, index_1.size - 2)
    j = np.minimum(np.searchsorted(index_2, ys, side="right") - 1, index_2.size - 2)
    tx = (xs - index_1[i]) / (index_1[i + 1] - index_1[i])
    ty = (ys - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - tx) * (1 - ty) * values[i, j] + tx * (1 - ty) * values[i + 1, j]
            + (1 - tx) * ty * values[i, j + 1] + tx * ty * values[i + 1, j + 1])


def allowed(value, share=0.3, pct=5.0, floor=0.002):
    """Largest interpolation error the rule lets pass at a playback value (ns)."""
    return share * max(pct / 100 * abs(value), floor)


@dataclass
class Over:
    """A candidate point whose interpolation error in one table is over the rule."""
    point: tuple
    kind: str
    table: str
    error: float
    allowed: float

    @property
    def ratio(self):
        return self.error / self.allowed


@dataclass(frozen=True)
class Screen:
    """Which candidates to play: predicted error over `near` of the allowance, or sampled."""
    near: float = 0.7
    sample: float = 0.1
    seed: int = 20261220

    def __post_init__(self):
        if not (math.isfinite(self.near) and self.near > 0):
            raise GridError(f"near must be positive, got {self.near}")
        if not 0 <= self.sample <= 1:
            raise GridError(f"sample must lie in [0, 1], got {self.sample}")

    def sampled(self, point):
        """A draw in [0, 1) fixed by the point and the seed, so a pass never changes it."""
        key = struct.pack("<ddq", float(point[0]), float(point[1]), int(self.seed))
        draw = int.from_bytes(hashlib.blake2b(key, digest_size=8).digest(), "little")
        return draw / 2 ** 64 < self.sample


@dataclass
class Refinement:
    index_1: np.ndarray
    index_2: np.ndarray
    values: dict
    added: tuple
    leftover: list = field(default_factory=list)
    played: int = 0
    passes: int = 0
    skipped: int = 0
    sampled: int = 0
    missed: list = field(default_factory=list)
    full_passes: int = 0

    @property
    def tables_over(self):
        return sorted({entry.table for entry in self.leftover})


def midpoint(a, b):
    middle = (a + b) / 2
    if not a < middle < b:
        raise GridError(f"no coordinate left between {a!r} and {b!r}")
    return middle


def candidates(index_1, index_2):
    """(point, kind) of every edge mid-point and cell centre, in a fixed order."""
    middles_1 = [midpoint(a, b) for a, b in zip(index_1, index_1[1:])]
    middles_2 = [midpoint(a, b) for a, b in zip(index_2, index_2[1:])]
    found = [((x, y), KINDS[0]) for x in middles_1 for y in index_2]
    found += [((x, y), KINDS[1]) for x in index_1 for y in middles_2]
    found += [((x, y), KINDS[2]) for x in middles_1 for y in middles_2]
    return found


class Player:
    """Playback with a cache, so that no point is played twice."""

    def __init__(self, playback):
        self.playback = playback
        self.cache = {}
        self.tables = None
        self.calls = 0

    def play(self, points):
        new = list(dict.fromkeys(p for p in points if p not in self.cache))
        if not new:
            return
        results = self.playback(new)
        self.calls += 1
        if not hasattr(results, "get"):
            raise GridError(f"playback returned {type(results).__name__}, not a dict of points")
        for point in new:
            entry = results.get(point)
            if entry is None or not hasattr(entry, "items"):
                raise GridError(f"playback returned no tables for point {point}")
            if self.tables is None:
                self.tables = tuple(sorted(entry))
                if not self.tables:
                    raise GridError(f"playback returned no table at point {point}")
            if tuple(sorted(entry)) != self.tables:
                raise GridError(f"playback at {point} gave tables {sorted(entry)}, "
                                f"expected {list(self.tables)}")
            checked = {}
            for table, value in entry.items():
                if value is None or isinstance(value, bool):
                    raise GridError(f"playback gave no {table} value at {point}")
                try:
                    value = float(value)
                except (TypeError, ValueError) as err:
                    raise GridError(f"playback {table} at {point} is not a number: {value!r}") from err
                if not math.isfinite(value):
                    raise GridError(f"playback {table} at {point} is not finite: {value}")
                checked[table] = value
            self.cache[point] = checked


def second_differences(index, values):
    """|f''| estimates at the inner points along axis 0 of values, inf at the two ends."""
    index = np.asarray(index, dtype=float)
    found = np.full(values.shape, np.inf)
    if len(index) < 3:
        return found
    left = (values[1:-1] - values[:-2]) / (index[1:-1] - index[:-2])[:, None]
    right = (values[2:] - values[1:-1]) / (index[2:] - index[1:-1])[:, None]
    found[1:-1] = np.abs(2 * (right - left) / (index[2:] - index[:-2])[:, None])
    found[0] = found[1] if len(index) > 3 else np.inf
    found[-1] = found[-2] if len(index) > 3 else np.inf
    return found


def interval_curvature(curve):
    """Per interval along axis 0, the largest |f''| of its end points and their outer neighbours.

    The end points alone under-predicted the transition tables by about 1.7
    times where the curvature changes fast across a coarse interval.
    """
    padded = np.concatenate([curve[:1], curve, curve[-1:]])
    return np.maximum.reduce([padded[:-3], padded[1:-2], padded[2:-1], padded[3:]])


def predicted_errors(index_1, index_2, values):
    """Bilinear error predicted at every candidate from the grid's own curvature.

    Linear interpolation over an interval h misses by h^2 |f''| / 8 at its
    middle. The curvature of an interval is the largest of its end points' and
    of the points next to them.
    """
    curve_1 = interval_curvature(second_differences(index_1, values))
    curve_2 = interval_curvature(second_differences(index_2, values.T)).T
    width_1 = np.diff(index_1)
    width_2 = np.diff(index_2)
    along_1 = width_1[:, None] ** 2 / 8 * curve_1
    along_2 = width_2[None, :] ** 2 / 8 * curve_2
    centre = (np.maximum(along_1[:, :-1], along_1[:, 1:])
              + np.maximum(along_2[:-1, :], along_2[1:, :]))
    return along_1, along_2, centre


def chosen_candidates(points, index_1, index_2, values, screen, share, pct, floor):
    """Candidates to play under a screen: (chosen, skipped count, sampled set)."""
    axis_1, axis_2 = np.asarray(index_1, dtype=float), np.asarray(index_2, dtype=float)
    xs = np.array([point[0] for point, _ in points])
    ys = np.array([point[1] for point, _ in points])
    kinds = np.array([KINDS.index(kind) for _, kind in points])
    # the interval a mid-point lies in, and the grid line an edge point lies on
    middle_1 = np.searchsorted(axis_1, xs, side="right") - 1
    middle_2 = np.searchsorted(axis_2, ys, side="right") - 1
    line_1 = np.searchsorted(axis_1, xs, side="left")
    line_2 = np.searchsorted(axis_2, ys, side="left")
    edge_1, edge_2, centre = kinds == 0, kinds == 1, kinds == 2

    near = np.zeros(len(points), dtype=bool)
    for array in values.values():
        along_1, along_2, across = predicted_errors(axis_1, axis_2, array)
        error = np.empty(len(points))
        error[edge_1] = along_1[middle_1[edge_1], line_2[edge_1]]
        error[edge_2] = along_2[line_1[edge_2], middle_2[edge_2]]
        error[centre] = across[middle_1[centre], middle_2[centre]]
        estimate = bilinear_many(axis_1, axis_2, array, xs, ys)
        near |= ~(error <= screen.near * share * np.maximum(pct / 100 * np.abs(estimate), floor))

    chosen, sampled, skipped = [], set(), 0
    for (point, _), flag in zip(points, near):
        if flag:
            chosen.append(point)
        elif screen.sampled(point):
            chosen.append(point)
            sampled.add(point)
        else:
            skipped += 1
    return chosen, skipped, sampled


def evaluate(player, index_1, index_2, share, pct, floor, screen=None):
    """Grid values per table, every (point, table) over the rule worst first, and screen counts.

    Grid points are played first, so a playback can lean on them for the
    candidates. A candidate played in an earlier pass is always judged.
    """
    points = candidates(index_1, index_2)
    player.play([(x, y) for x in index_1 for y in index_2])
    values = {table: np.array([[player.cache[(x, y)][table] for y in index_2] for x in index_1])
              for table in player.tables}

    skipped, sampled = 0, set()
    if screen is None:
        player.play([p for p, _ in points])
    else:
        chosen, skipped, sampled = chosen_candidates(points, index_1, index_2, values, screen,
                                                     share, pct, floor)
        player.play(chosen)

    judged = [(order, point, kind) for order, (point, kind) in enumerate(points)
              if point in player.cache]
    errors = {}
    limits = {}
    if judged:
        xs = np.array([point[0] for _, point, _ in judged])
        ys = np.array([point[1] for _, point, _ in judged])
        for table in player.tables:
            played = np.array([player.cache[point][table] for _, point, _ in judged])
            errors[table] = np.abs(bilinear_many(index_1, index_2, values[table], xs, ys) - played)
            limits[table] = share * np.maximum(pct / 100 * np.abs(played), floor)
    ranked = []
    missed = []
    for k, (order, point, kind) in enumerate(judged):
        entries = [Over(point, kind, table, float(errors[table][k]), float(limits[table][k]))
                   for table in player.tables if errors[table][k] > limits[table][k]]
        if entries:
            entries.sort(key=lambda e: -e.ratio)
            ranked.append((-entries[0].ratio, order, entries))
            if point in sampled:
                missed.append(point)
    ranked.sort(key=lambda r: (r[0], r[1]))
    counts = {"skipped": skipped, "sampled": len(sampled), "missed": missed}
    return values, [entry for _, _, entries in ranked for entry in entries], counts


def refine(index_1, index_2, playback, limit=16, share=0.3, pct=5.0, floor=0.002, screen=None):
    """Refine a grid from the kit's index vectors until the rule holds or an axis is full.

    playback(points) takes a list of (transition ns, load pF) and returns a
    dict point -> {table name: value ns}. It is called at most twice per pass
    (grid points, then candidates) with the points not played before. Every
    table is refined on the one grid. The leftover lists every (point, table)
    still over the rule among the candidates played, worst point first. With
    a screen, the sampled candidates found over the rule are listed in
    `missed`, and judged like the others.
    """
    axes = [axis(index_1, "index_1"), axis(index_2, "index_2")]
    for name, value in (("share", share), ("pct", pct), ("floor", floor)):
        if not (math.isfinite(value) and value > 0):
            raise GridError(f"{name} must be positive, got {value}")
    if limit < 2:
        raise GridError(f"limit must be at least 2, got {limit}")

    player = Player(playback)
    added = ([], [])
    missed = []
    values, over, counts = evaluate(player, *axes, share, pct, floor, screen)
    missed += counts["missed"]
    full_passes = 0
    passes = 1
    while over and all(len(a) < limit for a in axes):
        worst = over[0]
        x, y = worst.point
        if worst.kind != KINDS[1]:
            axes[0] = sorted(axes[0] + [x])
            added[0].append(x)
        if worst.kind != KINDS[0]:
            axes[1] = sorted(axes[1] + [y])
            added[1].append(y)
        # a sampled candidate the prediction missed puts the next pass on every candidate
        full = screen is not None and bool(counts["missed"])
        values, over, counts = evaluate(player, *axes, share, pct, floor, None if full else screen)
        missed += [point for point in counts["missed"] if point not in missed]
        full_passes += full
        passes += 1

    return Refinement(np.array(axes[0]), np.array(axes[1]), values, added, over,
                      played=len(player.cache), passes=passes, skipped=counts["skipped"],
                      sampled=counts["sampled"], missed=missed, full_passes=full_passes)

"""Refining the index grid of Liberty tables from playback alone.

Every pass compares bilinear interpolation of the grid with a playback value
at each edge mid-point and cell centre, and adds the coordinates of the worst
point whose error exceeds share * max(pct of playback, floor). Refinement ends
when no point is over the rule or an axis holds `limit` points. Several tables
share one grid, and a point's error is the worst over them.
"""

import math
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


@dataclass
class Refinement:
    index_1: np.ndarray
    index_2: np.ndarray
    values: dict
    added: tuple
    leftover: list = field(default_factory=list)
    played: int = 0
    passes: int = 0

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


def evaluate(player, index_1, index_2, share, pct, floor):
    """Grid values per table, and every (point, table) over the rule, worst first."""
    points = candidates(index_1, index_2)
    player.play([(x, y) for x in index_1 for y in index_2] + [p for p, _ in points])
    values = {table: np.array([[player.cache[(x, y)][table] for y in index_2] for x in index_1])
              for table in player.tables}

    ranked = []
    for order, (point, kind) in enumerate(points):
        entries = []
        for table in player.tables:
            played = player.cache[point][table]
            error = abs(bilinear(index_1, index_2, values[table], *point) - played)
            limit = allowed(played, share, pct, floor)
            if error > limit:
                entries.append(Over(point, kind, table, error, limit))
        if entries:
            entries.sort(key=lambda e: -e.ratio)
            ranked.append((-entries[0].ratio, order, entries))
    ranked.sort(key=lambda r: (r[0], r[1]))
    return values, [entry for _, _, entries in ranked for entry in entries]


def refine(index_1, index_2, playback, limit=16, share=0.3, pct=5.0, floor=0.002):
    """Refine a grid from the kit's index vectors until the rule holds or an axis is full.

    playback(points) takes a list of (transition ns, load pF) and returns a
    dict point -> {table name: value ns}. It is called once per pass with
    the points not played before. Every table is refined on the one grid.
    The leftover lists every (point, table) still over the rule, worst point
    first.
    """
    axes = [axis(index_1, "index_1"), axis(index_2, "index_2")]
    for name, value in (("share", share), ("pct", pct), ("floor", floor)):
        if not (math.isfinite(value) and value > 0):
            raise GridError(f"{name} must be positive, got {value}")
    if limit < 2:
        raise GridError(f"limit must be at least 2, got {limit}")

    player = Player(playback)
    added = ([], [])
    values, over = evaluate(player, *axes, share, pct, floor)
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
        values, over = evaluate(player, *axes, share, pct, floor)
        passes += 1

    return Refinement(np.array(axes[0]), np.array(axes[1]), values, added, over,
                      played=len(player.cache), passes=passes)

"""How a round's points are cut into ngspice sessions and handed to the workers.

Every item cut here carries its estimated cost (`.cost`: runner.cost's units; an item
without one costs 1, so a list of plain values is cut by count).  A session holds the
points of one bench only.  The plan:

* the count of sessions of one bench alone: session_count, the fewest sessions of at
  most `pps` points, rounded up to a whole multiple of the workers, but none of fewer
  than `min_pps` points where the points allow it;
* the counts of several benches sharing the workers (pool_counts): of the plans that
  cut every bench into sessions of about one cost (its bounds kept), the one whose
  longest-first hand-out of the estimated costs ends first, each session paying
  cost.SESSION_LOAD for its model library; on a tie, the fewest sessions;
* cut: one bench's points into that many consecutive runs of the caller's order, of
  roughly equal estimated cost (the cuts placed on the running sum of the costs, each
  run within its bounds of points); equal costs: sizes that differ by one at most,
  the larger runs first;
* longest_first: the order sessions are handed out in: bench by bench, the bench of
  the longest sessions (their mean estimated cost) first, and a bench's own sessions,
  cut to about one cost, in the order of its points; so the last sessions a worker
  takes are the short ones and no worker idles long at the end.

The estimates order and cut; nothing gates on them and no value depends on them.
"""
from __future__ import annotations

import heapq
from bisect import bisect_left

from .cost import SESSION_LOAD


def item_cost(x) -> float:
    """The estimated cost of one item: its `.cost`, else 1."""
    c = getattr(x, "cost", None)
    return 1.0 if c is None else float(c)


def session_cost(session) -> float:
    """The estimated cost of a session's points (the load of the model library not
    counted: every session pays it alike)."""
    return sum(item_cost(x) for x in session)


def count_bounds(n: int, pps: int, min_pps: int) -> tuple[int, int]:
    """(fewest, most) sessions of n points: the fewest of at most pps points; the most
    of at least min_pps points each (but never fewer than the fewest, nor more than
    n)."""
    if n <= 0:
        return 0, 0
    fewest = -(-n // pps)
    return fewest, min(n, max(fewest, n // max(1, min_pps)))


def session_count(n: int, pps: int, jobs: int, min_pps: int) -> int:
    """Sessions of one bench's n points with the workers to itself: the fewest of at
    most pps points, rounded up to a whole multiple of the workers (the last round
    keeps every worker busy), but none of fewer than min_pps points where the points
    allow it."""
    fewest, most = count_bounds(n, pps, min_pps)
    if n <= 0:
        return 0
    count = -(-fewest // jobs) * jobs
    return min(n, max(fewest, min(count, most)))


def cut(todo: list, count: int, pps: int | None = None, min_pps: int = 1) -> list[list]:
    """`todo` cut into `count` consecutive runs of the caller's order (sessions).

    Equal costs (or no costs): sizes that differ by one at most, the larger runs first.
    Otherwise the runs are of roughly equal estimated cost: the k-th cut is placed
    where the running sum of the costs comes nearest k / count of the whole, each run
    holding at least min(min_pps, len(todo) // count) points and at most `pps` (or
    the fewest that fit, when `pps` is None or too few), so a run's cost is off the
    mean by about one point's cost unless those bounds hold it.
    """
    n = len(todo)
    if n == 0 or count <= 0:
        return []
    count = min(count, n)
    costs = [item_cost(x) for x in todo]
    if all(c == costs[0] for c in costs):
        base, extra = divmod(n, count)
        out, i = [], 0
        for k in range(count):
            size = base + (1 if k < extra else 0)
            out.append(list(todo[i:i + size]))
            i += size
        return out
    lo_size = max(1, min(min_pps, n // count))
    hi_size = max(pps or 0, -(-n // count))
    run = [0.0]
    for c in costs:
        run.append(run[-1] + c)
    edges = [0]
    for k in range(1, count):
        i, left = edges[-1], count - k
        lo = max(i + lo_size, n - left * hi_size)
        hi = min(i + hi_size, n - left * lo_size)
        target = run[n] * k / count
        j = bisect_left(run, target, lo, hi + 1)
        near = [x for x in (j - 1, j) if lo <= x <= hi] or [min(max(j, lo), hi)]
        edges.append(min(near, key=lambda x: (abs(run[x] - target), x)))
    edges.append(n)
    return [list(todo[a:b]) for a, b in zip(edges, edges[1:])]


def lpt_makespan(costs: list[float], jobs: int) -> float:
    """When the last worker ends if sessions of these costs are handed out longest
    first, each to the worker that frees first."""
    if not costs:
        return 0.0
    free = [0.0] * max(1, min(jobs, len(costs)))
    for c in sorted(costs, reverse=True):
        heapq.heapreplace(free, free[0] + c)
    return max(free)


def pool_counts(groups: list[tuple[int, float]], pps: int, jobs: int, min_pps: int,
                load: float = SESSION_LOAD) -> list[int]:
    """Sessions of each of several benches sharing `jobs` workers; groups: (points,
    summed estimated cost) of each bench.

    The candidates: each bench's own count (session_count), and, for each total S
    from the fewest sessions up to 16 rounds of workers more (at most about 256 of
    them, evenly spaced), every bench cut into sessions of about total cost / S each
    (its count kept within count_bounds).  The one chosen: the earliest end of a
    longest-first hand-out (lpt_makespan) of its sessions, each costing its bench's
    cost over its count plus `load`; on a tie the fewest sessions, then the first
    candidate."""
    bounds = [count_bounds(n, pps, min_pps) for n, _c in groups]
    own = tuple(session_count(n, pps, jobs, min_pps) for n, _c in groups)
    cands = [own]
    total = sum(c for n, c in groups if n > 0)
    lo_sum = sum(lo for lo, _hi in bounds)
    hi_sum = sum(hi for _lo, hi in bounds)
    if total > 0:
        top = min(hi_sum, lo_sum + 16 * jobs)
        step = max(1, (top - lo_sum) // 256)      # at most about 256 totals tried
        for s in range(max(1, lo_sum), top + 1, step):
            t = total / s
            cands.append(tuple(0 if n <= 0 else min(hi, max(lo, round(c / t)))
                               for (n, c), (lo, hi) in zip(groups, bounds)))

    def predicted(counts):
        costs = [c / k + load for (n, c), k in zip(groups, counts) if k > 0 for _ in range(k)]
        return lpt_makespan(costs, jobs)

    best, best_key = None, None
    seen = set()
    for cand in cands:
        if cand in seen:
            continue
        seen.add(cand)
        key = (predicted(cand), sum(cand))
        if best_key is None or key < best_key:
            best, best_key = cand, key
    return list(best)


def longest_first(sessions: list) -> list:
    """The sessions in the order they are handed out: bench by bench (a session's
    bench: its `.group`; a session with none is a bench of its own), the bench whose
    sessions' mean estimated cost is the largest first; a bench's own sessions, cut to
    about one cost, in their given order; equal means in their given order."""
    groups: dict = {}
    for k, s in enumerate(sessions):
        groups.setdefault(getattr(s, "group", ("alone", k)), []).append(session_cost(s))
    mean = {g: sum(v) / len(v) for g, v in groups.items()}
    order = sorted(range(len(sessions)),
                   key=lambda k: (-mean[getattr(sessions[k], "group", ("alone", k))], k))
    return [sessions[k] for k in order]

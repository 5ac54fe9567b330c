"""Two-dimensional matched arrays of unit devices: point-symmetric (common-centroid) placement of
several devices made of equal units, for binary-weighted current sources and ratioed mirrors.

Each cell (r, c) is paired with its mirror (R-1-r, C-1-c); a device always gets both cells of a
pair, so its centroid is the array's centre exactly.  Devices with an odd count take the centre cell
(odd cell count) or share the innermost pair with another odd device (their centroids then sit half
a cell off the centre, the best a point-symmetric array can do).  Pairs are handed out from the centre
outward, each time to the device furthest behind its share, so every device spreads over the whole
radius rather than one ring of it: gradients of any direction and their curvature average out.
Unused cells at the outside become dummies.
"""
from __future__ import annotations

import math

from .. import EstrimError
from .mos import DUMMY


def array_shape(n: int, cell_w: float, cell_h: float, max_aspect: float = 2.0) -> tuple[int, int]:
    """(rows, cols) for n cells: odd rows and even cols, so the innermost pair is two horizontal
    neighbours (the shortest possible offset for odd-count devices); the squarest bounding box with
    the fewest spare cells."""
    if n < 1:
        raise EstrimError(f"an array needs at least one unit (got {n})")
    best = None
    for r in range(1, n + 2, 2):
        c = math.ceil(n / r)
        c += c % 2
        w, h = c * cell_w, r * cell_h
        aspect = max(w, h) / min(w, h)
        cost = (aspect > max_aspect, w * h + (r * c - n) * cell_w * cell_h, aspect)
        if best is None or cost < best[0]:
            best = (cost, (r, c))
    return best[1]


def centroid_array(counts: dict[str, int], rows: int, cols: int) -> list[list[str]]:
    """Patterns (bottom row first) of a point-symmetric array holding counts[d] units of each device."""
    total = sum(counts.values())
    if any(int(v) != v or v < 1 for v in counts.values()):
        raise EstrimError(f"unit counts must be positive integers: {counts}")
    if total > rows * cols:
        raise EstrimError(f"{total} units do not fit a {rows}x{cols} array")
    grid = [[DUMMY] * cols for _ in range(rows)]
    cy, cx = (rows - 1) / 2, (cols - 1) / 2

    def dist(cell):
        r, c = cell
        return (math.hypot(r - cy, c - cx), r, c)

    cells = sorted(((r, c) for r in range(rows) for c in range(cols)), key=dist)
    seen, pairs, centre = set(), [], None
    for r, c in cells:
        if (r, c) in seen:
            continue
        m = (rows - 1 - r, cols - 1 - c)
        seen.update({(r, c), m})
        if m == (r, c):
            centre = (r, c)
        else:
            pairs.append(((r, c), m))
    odd = [d for d, n in counts.items() if n % 2]
    left = {d: n for d, n in counts.items()}
    # Odd leftovers: one in the centre cell if there is one, the rest two by two in the inner pairs.
    if centre is not None and odd:
        d = odd.pop(0)
        grid[centre[0]][centre[1]] = d
        left[d] -= 1
    if len(odd) % 2:
        raise EstrimError(f"devices {odd} with odd unit counts cannot be placed point-symmetrically "
                          f"in a {rows}x{cols} array (needs an odd number of cells)")
    pi = 0
    for a, b in zip(odd[0::2], odd[1::2]):
        (ra, ca), (rb, cb) = pairs[pi]
        grid[ra][ca], grid[rb][cb] = a, b
        left[a] -= 1
        left[b] -= 1
        pi += 1
    share = {d: left[d] // 2 for d in left}
    got = {d: 0 for d in left}
    for (ra, ca), (rb, cb) in pairs[pi:]:
        todo = [d for d in share if got[d] < share[d]]
        if not todo:
            break
        # Furthest behind its share; ties to the device with more pairs to place.
        d = min(todo, key=lambda k: ((got[k] + 0.5) / share[k], -share[k], k))
        grid[ra][ca] = grid[rb][cb] = d
        got[d] += 1
    if got != share:
        raise EstrimError("centroid array: cells ran out before every unit was placed")
    return grid

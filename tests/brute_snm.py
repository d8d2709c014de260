"""Brute-force SNM for the tests: lobes found from segment crossings, squares grown from every boundary point."""
import numpy as np

STEP = 0.0005  # V, spacing of the boundary points that the squares are grown from
DIRECTIONS = ((1, 1), (-1, -1), (1, -1), (-1, 1))


def _segments(butterfly):
    """Both curves in the (q, qb) plane, each held flat for 0.1 V past both ends of its sweep."""
    first, second = butterfly.first, butterfly.second
    one = np.column_stack([first.forced, first.response])
    two = np.column_stack([second.response, second.forced])
    one = np.vstack([one[0] - [0.1, 0.0], one, one[-1] + [0.1, 0.0]])
    two = np.vstack([two[0] - [0.0, 0.1], two, two[-1] + [0.0, 0.1]])
    return one, two


def crossings(butterfly):
    """(q, qb, loop gain) of every point where a segment of one curve meets one of the other, by q."""
    one, two = _segments(butterfly)
    p, r = one[:-1, None, :], (one[1:] - one[:-1])[:, None, :]
    s, t = two[None, :-1, :], (two[1:] - two[:-1])[None, :, :]
    denominator = r[..., 0] * t[..., 1] - r[..., 1] * t[..., 0]
    offset = s - p
    with np.errstate(divide="ignore", invalid="ignore"):
        a = (offset[..., 0] * t[..., 1] - offset[..., 1] * t[..., 0]) / denominator
        b = (offset[..., 0] * r[..., 1] - offset[..., 1] * r[..., 0]) / denominator
    hit = (denominator != 0) & (a >= 0) & (a <= 1) & (b >= 0) & (b <= 1)

    found = []
    for i, j in zip(*np.nonzero(hit)):
        point = one[i] + a[i, j] * (one[i + 1] - one[i])
        slope_one = (one[i + 1, 1] - one[i, 1]) / (one[i + 1, 0] - one[i, 0])
        slope_two = (two[j + 1, 0] - two[j, 0]) / (two[j + 1, 1] - two[j, 1])
        found.append((point[0], point[1], slope_one * slope_two))
    found.sort()
    unique = []
    for point in found:
        if not unique or np.hypot(point[0] - unique[-1][0], point[1] - unique[-1][1]) > 1e-9:
            unique.append(point)
    return unique


def _piece(points, start, end, step=None):
    """The polyline between two points on it: its own vertices, or resampled every step."""
    along = np.concatenate([[0.0], np.cumsum(np.hypot(*np.diff(points, axis=0).T))])

    def position(point):
        distance = np.hypot(points[:, 0] - point[0], points[:, 1] - point[1])
        return along[int(np.argmin(distance))]

    low, high = sorted((position(start), position(end)))
    if step is None:
        samples = np.concatenate([[low], along[(along > low) & (along < high)], [high]])
    else:
        samples = np.linspace(low, high, max(int((high - low) / step), 2) + 1)
    return np.column_stack([np.interp(samples, along, points[:, 0]), np.interp(samples, along, points[:, 1])])


def _inside(polygon, points):
    x, y = points[:, 0][:, None], points[:, 1][:, None]
    x1, y1 = polygon[:, 0][None, :], polygon[:, 1][None, :]
    x2, y2 = np.roll(polygon[:, 0], -1)[None, :], np.roll(polygon[:, 1], -1)[None, :]
    spans = (y1 > y) != (y2 > y)
    with np.errstate(divide="ignore", invalid="ignore"):
        cross = x < x1 + (y - y1) * (x2 - x1) / (y2 - y1)
    return np.count_nonzero(spans & cross, axis=1) % 2 == 1


def lobe_square(butterfly, start, end):
    """Side of the largest axis-aligned square inside the lobe between two crossings."""
    one, two = _segments(butterfly)
    boundary = np.vstack([_piece(one, start, end, STEP), _piece(two, start, end, STEP)])
    edge_one, edge_two = _piece(one, start, end), _piece(two, start, end)
    if np.hypot(*(edge_one[0] - edge_two[0])) < np.hypot(*(edge_one[0] - edge_two[-1])):
        edge_two = edge_two[::-1]
    polygon = np.vstack([edge_one, edge_two])

    best = 0.0
    for dx, dy in DIRECTIONS:
        probe = boundary + 1e-6 * np.array([dx, dy])
        corners = boundary[_inside(polygon, probe)]
        for chunk in range(0, len(corners), 256):
            corner = corners[chunk:chunk + 256]
            across = (boundary[None, :, 0] - corner[:, None, 0]) * dx
            up = (boundary[None, :, 1] - corner[:, None, 1]) * dy
            reach = np.where((across > 1e-12) & (up > 1e-12), np.maximum(across, up), np.inf)
            side = reach.min(axis=1)
            finite = np.isfinite(side)
            if not np.any(finite):
                continue
            centre = corner[finite] + 0.5 * side[finite, None] * np.array([dx, dy])
            fits = _inside(polygon, centre)
            if np.any(fits):
                best = max(best, float(side[finite][fits].max()))
    return best


def measure(butterfly, data=None):
    """(SNM, stable points, crossings, data states); data are indices into the crossings."""
    points = crossings(butterfly)
    stable = [index for index, point in enumerate(points) if point[2] < 1.0]
    if data is None:
        data = (stable[0], stable[-1]) if len(stable) >= 2 else ()
    if not data:
        return 0.0, len(stable), points, ()
    low, high = data
    lobes = (lobe_square(butterfly, points[low][:2], points[low + 1][:2]),
             lobe_square(butterfly, points[high - 1][:2], points[high][:2]))
    return min(lobes), len(stable), points, data


def follow(butterflies):
    """SNM down a supply walk. A data state continues to the stable crossing nearest to it,
    in the plane scaled by the supply, only where that crossing has it as its own nearest."""
    results = [measure(butterflies[0])]
    data = results[0][3]
    for step in range(1, len(butterflies)):
        points = crossings(butterflies[step])
        before = results[-1][2]
        stable_now = [index for index, point in enumerate(points) if point[2] < 1.0]
        stable_then = [index for index, point in enumerate(before) if point[2] < 1.0]
        if data and stable_now:
            now = np.array([point[:2] for point in points]) / butterflies[step].supply
            then = np.array([point[:2] for point in before]) / butterflies[step - 1].supply
            followed = []
            for state in data:
                nearest = min(stable_now, key=lambda index: np.hypot(*(now[index] - then[state])))
                back = min(stable_then, key=lambda index: np.hypot(*(then[index] - now[nearest])))
                followed.append(nearest if back == state else None)
            data = () if None in followed else tuple(followed)
        else:
            data = ()
        results.append(measure(butterflies[step], data) if data else (0.0, len(stable_now), points, ()))
    return results

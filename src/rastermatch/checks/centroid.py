import math
from fractions import Fraction
from itertools import combinations

from . import CheckError
from .gds import Drawing


def contour_moments(points):
    """Twice the area and six times the first moments of a closed contour, made positive."""
    area2 = moment_x = moment_y = 0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area2 += cross
        moment_x += (x0 + x1) * cross
        moment_y += (y0 + y1) * cross
    sign = -1 if area2 < 0 else 1
    return sign * area2, sign * moment_x, sign * moment_y


def polygon_moments(polygon):
    area2, moment_x, moment_y = contour_moments([(p.x, p.y) for p in polygon.each_point_hull()])
    for hole in range(polygon.holes()):
        hole_area2, hole_x, hole_y = contour_moments([(p.x, p.y) for p in polygon.each_point_hole(hole)])
        area2 -= hole_area2
        moment_x -= hole_x
        moment_y -= hole_y
    return area2, moment_x, moment_y


def device_centroid(gates):
    """Area-weighted mean of the gates' centroids, exact, in database units."""
    area2 = moment_x = moment_y = 0
    for gate in gates:
        a, mx, my = polygon_moments(gate)
        area2 += a
        moment_x += mx
        moment_y += my
    return Fraction(moment_x, 3 * area2), Fraction(moment_y, 3 * area2)


def group_offsets(path, cell_name=None):
    """Greatest distance in nm between device centroids, for each group of two or more devices."""
    drawing = Drawing(path, cell_name)
    offsets = {}
    for name, group in sorted(drawing.groups.items()):
        devices = group.matched()
        if len(devices) < 2:
            continue
        centroids = [device_centroid(gates) for gates in devices.values()]
        offsets[name] = max(math.hypot(ax - bx, ay - by) * drawing.nm
                            for (ax, ay), (bx, by) in combinations(centroids, 2))
    return offsets


def worst_offset(paths, cell_name=None):
    worst = None
    for path in paths:
        for offset in group_offsets(path, cell_name).values():
            worst = offset if worst is None else max(worst, offset)
    if worst is None:
        raise CheckError(f"no group of two or more matched devices in {', '.join(map(str, paths))}, "
                         "nothing to judge")
    return worst

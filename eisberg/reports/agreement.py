"""Two simulations of the same figures held within a relative tolerance."""
from eisberg.spice.readers import MeasureError


def compare(first, second, names, tolerance, sources, kind="figure"):
    """[(figure, first, second, relative difference, within)] for each name, the first simulation being the
    reference. sources names both simulations for the refusals of a missing or non-positive figure."""
    rows = []
    for name in names:
        if name not in first or name not in second:
            raise MeasureError(f"no {name} in {sources[0] if name not in first else sources[1]}")
        if first[name] <= 0:
            raise MeasureError(f"{sources[0]} gives {name} = {first[name]:g}, not a positive {kind}")
        difference = (second[name] - first[name]) / first[name]
        rows.append((name, first[name], second[name], difference, abs(difference) <= tolerance))
    return rows

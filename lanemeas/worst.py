import math

from lanemeas import MeasureError


def worst(values, largest, what):
    """The largest (or smallest) of several figures.

    A missing figure (None or nan) fails rather than being passed over,
    because Python's max and min drop or keep a nan depending on where it
    stands, and a closed eye that reported no figure would then print the
    other slicer's one.
    """
    values = list(values)
    if not values:
        raise MeasureError(f"{what}: no figures to compare")
    for index, value in enumerate(values):
        if value is None:
            raise MeasureError(f"{what}: figure {index} is missing")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"{what}: figure {index} is '{value}', not a number") from None
        if math.isnan(number):
            raise MeasureError(f"{what}: figure {index} is not measured (nan)")
    return float(max(values) if largest else min(values))

# ==============================================================================
# post.py  Figure printing shared by the bench posts
# ==============================================================================
import math
import sys

from .spice_data import DataError


def report(script, measure, *arguments):
    """Print name = value lines, or exit non-zero with nothing on stdout."""
    try:
        figures = measure(*arguments)
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise DataError(f"non-finite figures: {', '.join(bad)}")
    except DataError as error:
        sys.exit(f"{script}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

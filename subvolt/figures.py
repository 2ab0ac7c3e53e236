import sys


def print_figures(compute, errors, digits=6):
    """Print what compute() returns as 'name = value' lines, floats to digits significant figures; on one of
    errors, print it to stderr instead and return 1, so that no figure of a failed measure is read."""
    try:
        figures = compute()
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")
    return 0

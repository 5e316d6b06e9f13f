"""KETZO command benches"""

import sys

from .. import measure, spice


def print_figures(figures, digits=4):
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}")


def command(label, main):
    """Run a bench's main, print how its operating points were found, and exit non-zero when a
    simulation or a measurement fails."""
    try:
        code = main()
    except (spice.SimulationError, measure.MeasureError) as error:
        spice.TALLY.report()
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)
    spice.TALLY.report()
    sys.exit(code)

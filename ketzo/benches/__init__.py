"""KETZO command benches"""

import sys

from .. import measure, spice


def print_figures(figures, digits=4):
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}")


def command(label, main):
    """Run a bench's main and exit non-zero when a simulation or a measurement fails."""
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)

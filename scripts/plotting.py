# ------------------------------------------------------------------------------
# plotting.py  common steps of the plot scripts
# ------------------------------------------------------------------------------
"""Figure set-up and saving shared by the plot scripts."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402,F401


def save(figure, output):
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    return 0


def run(main, errors, name):
    """Exit with main's status, or with a one-line message on one of errors."""
    try:
        sys.exit(main())
    except errors as error:
        sys.exit(f"{name}: {error}")

"""weyr-sizer: the first integrator of a linear-exponential incremental ADC."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class WeyrError(Exception):
    """An input that the tool cannot use, with a message for the user."""

"""weyr-sizer: the first integrator of a linear-exponential incremental ADC."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class WeyrError(Exception):
    """An input that the tool cannot use, with a message for the user."""


def relative(path):
    """A path as the project names it, for the headers of written files."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def read_toml(path, missing):
    path = Path(path)
    if not path.is_file():
        raise WeyrError(f"{path}: {missing}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise WeyrError(f"{path}: not valid TOML ({error})") from None


def pick_worst(values):
    """The largest value and its key, of a mapping; the first key wins a tie."""
    if not values:
        raise WeyrError("nothing to pick the worst of")
    key = max(values, key=lambda name: (values[name], -list(values).index(name)))
    return key, values[key]

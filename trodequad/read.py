import math
import tomllib
from pathlib import Path


def file_text(path, error):
    """Text of a file; a file that cannot be read or is not text raises error with one line."""
    path = Path(path)
    try:
        return path.read_text()
    except OSError as fault:
        raise error(f"{path}: cannot be read ({fault.strerror})") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not a text file") from None


def toml(text, where, error):
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as fault:
        raise error(f"{where}: not valid TOML ({fault})") from None


def number(table, key, where, error):
    """A finite number field of a table, as a float; booleans and text are refused."""
    if key not in table:
        raise error(f"{where}: missing field {key!r}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise error(f"{where}: {key} = {value!r} is not a number")
    if not math.isfinite(value):
        raise error(f"{where}: {key} = {value!r} is not finite")
    return float(value)

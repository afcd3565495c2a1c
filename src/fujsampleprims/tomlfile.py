"""Reading a TOML file with one message shape for a file that is missing or garbled."""

import tomllib
from pathlib import Path


def read(path, error):
    """The table in a TOML file; a file that can't be read or parsed raises error, naming the path."""
    try:
        text = Path(path).read_text()
    except OSError as caught:
        raise error(f"{path}: cannot read ({caught.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as caught:
        raise error(f"{path}: not valid TOML ({caught})") from None

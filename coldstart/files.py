# ==============================================================================
#  files.py -- whole-file writes through a temporary name
# ==============================================================================

from pathlib import Path
import os
import tempfile
import tomllib


def read_toml(path, error, what=""):
    """The table of a TOML file; a missing or garbled file raises ERROR."""
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as failure:
        raise error(f"cannot read {what}{path}: {failure.strerror}")
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: {failure}")


def write_text(path, text):
    """Write TEXT to PATH through a temporary name, so that no part is left."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.name + ".")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path

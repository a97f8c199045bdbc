# ==============================================================================
#  files.py -- whole-file writes through a temporary name
# ==============================================================================

from pathlib import Path
import os
import tempfile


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

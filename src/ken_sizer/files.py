# Atomic output files

import json
import os
import tempfile
from pathlib import Path


def write_text(path, text):
    """Write through a temporary file in the same folder, so no half-written file is left."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        # mkstemp makes the file private; views are read by other tools and users
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def write_json(path, data):
    write_text(path, json.dumps(data, indent=2) + "\n")

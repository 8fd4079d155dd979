# ngspice runs of the table step

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import raw
from .store import TableError

ERRORS = re.compile(r"(?mi)^.*\b(error|fatal|singular matrix|timestep too small|no such vector|"
                    r"iteration limit reached|gmin stepping failed|source stepping failed|run simulation\(s\) aborted|too many args)\b.*$")


def run(folder, deck, init, log="run.log"):
    """Run one deck in batch mode in its own folder, on one thread; return the log.

    ngspice can print an error and still exit 0, so the log is searched too. The run
    is bounded by ngspice's own iteration counts.
    """
    if not shutil.which("ngspice"):
        raise TableError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # clear raw files of an earlier run, because the decks append to them
    for stale in folder.glob("*.raw"):
        stale.unlink()
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "deck.sp").write_text(deck)
    environment = {"PATH": os.environ.get("PATH", "/usr/bin:/bin"), "OMP_NUM_THREADS": "1", "HOME": str(folder),
                   "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        line = found.group(0).strip() if found else f"exit status {done.returncode}"
        raise TableError(f"ngspice failed in {folder}: {line}")
    return text


def save_lines(vectors, count=50):
    """save commands of a bounded length, because ngspice drops an over-long one with a warning."""
    return ["save " + " ".join(vectors[start:start + count]) for start in range(0, len(vectors), count)]


def plots(folder, name):
    """Every plot of a raw file that a run wrote, or a TableError naming the run."""
    path = Path(folder) / name
    if not path.exists():
        raise TableError(f"ngspice wrote no {name} in {folder}")
    try:
        return raw.read(path)
    except raw.RawError as error:
        raise TableError(f"{error} (run in {folder})") from None

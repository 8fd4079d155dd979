# ngspice runs

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([\w@.\[\]()/*+-]+?)\s*=\s*({NUMBER})\s*$", re.M)


class SpiceError(RuntimeError):
    pass


def run(deck, init, folder=None):
    """Run one deck in batch mode in a folder of its own and return {printed name: value}.

    ngspice runs on one thread, bounded by its own iteration counts. A run that
    prints an error or no figure raises SpiceError.
    """
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder or tempfile.mkdtemp(prefix="ken-sizer-"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "deck.sp").write_text(deck)

    # start ngspice with no inherited thread count
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={"PATH": os.environ.get("PATH", "/usr/local/bin:/usr/bin:/bin"), "OMP_NUM_THREADS": "1", "HOME": str(folder)})
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|no such vector|singular matrix|timestep too small", text):
        raise SpiceError(f"ngspice failed in {folder}: " + _first_error(text))
    values = {}
    for name, value in PRINTED.findall(text):
        values[name.lower()] = float(value)
    if not values:
        raise SpiceError(f"ngspice printed no figure in {folder}")
    return values


def _first_error(text):
    for line in text.splitlines():
        if re.search(r"(?i)error|fatal|singular|too small|no such", line):
            return line.strip()
    return text.strip().splitlines()[-1] if text.strip() else "no output"

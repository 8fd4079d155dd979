# ngspice runs

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([\w@.\[\]()/*+-]+?)\s*=\s*({NUMBER})\s*$", re.M)


class SpiceError(RuntimeError):
    pass


def run(deck, init, folder=None, limit=200):
    """Run one deck in batch mode in a folder of its own and return {printed name: value}.

    ngspice runs on one thread. A run that prints an error, a non-numeric value
    or ends early raises SpiceError; the time limit is only a guard against a hang.
    """
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder or tempfile.mkdtemp(prefix="ken-sizer-"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "deck.sp").write_text(deck)

    # start ngspice with no inherited thread count
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=limit, env={"PATH": _path(), "OMP_NUM_THREADS": "1", "HOME": str(folder)})
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish in {limit} s in {folder}") from None
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|no such vector|singular matrix|timestep too small", text):
        raise SpiceError(f"ngspice failed in {folder}: " + _first_error(text))
    values = {}
    for name, value in PRINTED.findall(text):
        values[name.lower()] = float(value)
    if "end of batch" in text.lower() and not values:
        raise SpiceError(f"ngspice printed no figure in {folder}")
    return values


def _first_error(text):
    for line in text.splitlines():
        if re.search(r"(?i)error|fatal|singular|too small|no such", line):
            return line.strip()
    return text.strip().splitlines()[-1] if text.strip() else "no output"


def _path():
    import os
    return os.environ.get("PATH", "/usr/local/bin:/usr/bin:/bin")

"""sky130 model cards and a batch ngspice run, for the project's own build steps."""

import os
import re
import subprocess
import tempfile
from pathlib import Path


class KitError(RuntimeError):
    pass


def kit_root(kit="sky130A"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(root, kit, "libs.tech", "combined")
    if not (folder / "sky130.lib.spice").is_file():
        raise KitError(f"no process kit named {kit} under {root}")
    return folder


def model_lines(process="tt", kit="sky130A"):
    """The .include and .param cards of one section of the combined library.

    The section's own .lib calls are written out, because ngspice reads a .lib
    section many times slower than the same files included directly.
    """
    library = kit_root(kit) / "sky130.lib.spice"
    return list(_section(library, process))


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise KitError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith(".param"):
            yield line


def run_ngspice(deck, folder=None, timeout=600):
    """Run a deck in batch mode on one thread and return its printed output."""
    with tempfile.TemporaryDirectory() as scratch:
        where = Path(folder or scratch)
        where.mkdir(parents=True, exist_ok=True)
        (where / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
        path = where / "deck.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=where, capture_output=True, text=True, timeout=timeout,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(where)))
        log = done.stdout + done.stderr
        if done.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted", log):
            raise KitError("ngspice failed:\n" + "\n".join(log.splitlines()[-20:]))
        return done.stdout

"""One batch run of ngspice in its own folder."""
import os
import shutil
import subprocess
from pathlib import Path

from eisberg.spice.readers import MeasureError

# ngspice's note when gmin and source stepping both failed and it took a transient's end as the operating point
FALLBACK = "Transient op started"

# The kit's compatibility mode, as signoff's runs select it: ngspice reads the extracted sram_16x16 in about
# 6 s with it and in about 70 s without, and gives the kit's devices the same currents
MODE_LINE = "set ngbehavior=hsa"
MODE_NOTE = "Compatibility modes selected: hs a"

# Lines for a deck whose netlist holds nodes that only a device's own terminals reach, such as a
# resistor string's dummy segments; without them the matrix is singular and stepping fails
SHUNT = ("* 1000 TOhm from every node to ground closes nodes that nothing drives", ".option rshunt=1e15")


def require_direct_op(*paths):
    """Fail a run whose operating point ngspice reached only by its transient fallback; every path must exist."""
    for path in map(Path, paths):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        if FALLBACK in path.read_text(errors="replace"):
            raise MeasureError(f"{path}: '{FALLBACK}': gmin and source stepping failed, so no operating point "
                               f"was solved")


def require_mode(*paths):
    """Fail a run whose output does not print the kit's compatibility mode; every path must exist."""
    texts = []
    for path in map(Path, paths):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        texts.append(path.read_text(errors="replace"))
    if not any(MODE_NOTE in text for text in texts):
        raise MeasureError(f"{paths[0]}: ngspice did not print '{MODE_NOTE}', so the run is not in the kit's mode")


def run(folder, deck, text, output):
    """Write the deck into folder, run it on one thread in the kit's compatibility mode, which the folder's
    .spiceinit selects, and return the path of its printed output.

    ngspice writes its warnings to stderr unbuffered and its output to stdout in blocks, so one
    file for both can cut a printed line in two. stderr goes to a file of its own, OUTPUT.err.
    """
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck).write_text(text)
    (folder / ".spiceinit").write_text(MODE_LINE + "\n")
    printed, errors = folder / output, folder / f"{output}.err"

    # Remove the output of an earlier run, so that a failed run cannot be read as this one
    printed.unlink(missing_ok=True)

    # Run without a time limit; ngspice's iteration limits end each operating point
    with printed.open("w") as out, errors.open("w") as err:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=err, stdin=subprocess.DEVNULL,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0:
        tail = "\n".join((printed.read_text(errors="replace") + errors.read_text(errors="replace")).splitlines()[-20:])
        raise MeasureError(f"{printed}: ngspice exited with {result.returncode}\n{tail}")
    require_direct_op(printed, errors)
    require_mode(printed, errors)
    return printed

"""The command runner that the compilers share: the refusal, and each cell's views."""
import os
import subprocess
import sys
from pathlib import Path

from eisberg import gds, netlist


def refuse(error):
    """Print why an input was refused, and give the refusal's exit code."""
    print(f"eisberg: refused: {error}; nothing was written", file=sys.stderr)
    return 2


def write_views(cells, out, mag):
    """Write the GDS and SPICE files of each cell under out, and its Magic views when mag is set."""
    out = Path(out)
    for cell in cells:
        gds.write(cell, out / "gds")
        netlist.write(cell, out / "spice")
    if mag:
        write_mag(cells, out)


def write_mag(tops, out):
    """Turn the GDS files into .mag files with Magic, leaves first."""
    order = []
    for top in tops:
        for cell in top.children() + [top]:
            if cell.name not in order:
                order.append(cell.name)
    script = Path(__file__).resolve().parents[2] / "scripts" / "gds2mag.tcl"
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    env = dict(os.environ, CELLS=" ".join(order), GDS_DIR=str((out / "gds").resolve()),
               MAG_DIR=str((out / "mag").resolve()))
    print(f"eisberg: writing {len(order)} Magic views")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                            env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if "GDS2MAG DONE" not in result.stdout or "Error:" in result.stdout:
        raise RuntimeError(f"magic did not write the views:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

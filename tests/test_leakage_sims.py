"""The leakage bench on sram_16x16: the extracted array against a second simulation of its schematic."""
import os
import subprocess
import sys

import pytest

from conftest import project_copy
from eisberg.benches import leakage

CONFIG = """include = "signoff/sram.limits.toml"
[library]
cells = ["sram_16x16"]
layout = "build/mag/{cell}.mag"
mag_path = ["build/mag"]
schematic = "build/spice/{cell}.spice"
"""

# The two netlists hold the same devices with junctions that agree within 1% per net, and the
# extraction's capacitors carry no current at an operating point, so their cells draw alike.
# 5% leaves room for the junctions and still catches a factor of 2.
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def array(root, tmp_path_factory):
    """sram_16x16 built with its labels and extracted by signoff in a copy of the project."""
    folder = project_copy(root, tmp_path_factory.mktemp("leakage"))
    print(f"building and extracting sram_16x16 in {folder}")
    subprocess.run([sys.executable, "-m", "eisberg.cli", "--out", "build", "--pitch", "16", "--mag", "--labels",
                    "16x16"], cwd=folder, check=True, stdin=subprocess.DEVNULL)
    (folder / "signoff" / "leakage.toml").write_text(CONFIG)
    subprocess.run(["signoff", "extract", "signoff/leakage.toml", "sram_16x16"], cwd=folder, check=True,
                   stdin=subprocess.DEVNULL)
    header = folder / "header.spice"
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    header.write_text(f".lib {models} ff\n.temp 125\n")
    return folder, header


def cells_at_zero(readings):
    """The counted current at VPW 0 V less the well diodes' share, in nA."""
    currents = readings[0.0]["current"]
    return (leakage.counted(currents, 0.0) - leakage.wells_share(currents, 0.0)) * 1e9


def test_extracted_array_against_its_schematic(array):
    folder, header = array
    found = {}
    for style, netlist in (("extracted", "build/extracted/sram_16x16.spice"),
                           ("schematic", "build/spice/sram_16x16.spice")):
        print(f"running the bench on the {style} sram_16x16 at ff, 125 C, 1.62 V and VPW 0 V")
        readings = leakage.measure(header, folder / netlist, "sram_16x16", folder / "build/gds", 1.62,
                                   folder / f"run_{style}", style=style, biases=(0.0,))
        found[style] = (cells_at_zero(readings), readings[0.0]["current"])
        print(f"{style}: cells draw {found[style][0]:.3f} nA")

    # Check the dnwell diode against 1.57 pA per um2 and 46.6 pA per um at ff and 125 C
    wells = leakage.block_wells(folder / "build/gds", "sram_16x16")
    by_hand = (wells.dnwell.area * 1.57 + wells.dnwell.edge * 46.6) * 1e-3
    dnwell = found["extracted"][1]["DNWELL"] * 1e9
    print(f"dnwell diode {dnwell:.3f} nA, by hand {by_hand:.3f} nA")
    assert dnwell == pytest.approx(by_hand, rel=0.02)

    extracted, schematic = found["extracted"][0], found["schematic"][0]
    print(f"extracted {extracted:.3f} nA against schematic {schematic:.3f} nA, {extracted / schematic - 1:+.2%}")
    assert extracted == pytest.approx(schematic, rel=TOLERANCE)

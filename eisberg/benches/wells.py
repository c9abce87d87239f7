"""Well junctions of a block, from its GDS files."""
import argparse
import sys
from dataclasses import dataclass

from eisberg.checks.blocks import LayoutProblem, flat_layout, region

# The kit's diode model of each junction that a well diode of the bench stands for
DNWELL_DIODE = "sky130_fd_pr__model__parasitic__diode_ps2dn"
PWELL_DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn"


@dataclass(frozen=True)
class Junction:
    """One well junction: its area in um2, its edge in um and the number of its islands."""
    area: float
    edge: float
    islands: int


@dataclass(frozen=True)
class Wells:
    """The well junctions of a block."""
    dnwell: Junction
    pwell: Junction
    nwell_outside: Junction


def _wells_of(layout, top):
    """(dnwell, n-well, junction) of the top cell, junction(region, edge) giving a region's Junction in um."""
    cell = layout.cell(top)
    if cell is None:
        raise LayoutProblem(f"no cell {top}")
    dnwell, nwell = region(layout, cell, "dnwell"), region(layout, cell, "nwell")
    if dnwell.is_empty():
        raise LayoutProblem(f"{top} has no dnwell")
    unit = layout.dbu

    def junction(region, edge=None):
        length = region.perimeter() if edge is None else edge
        return Junction(region.area() * unit * unit, length * unit, region.count())
    return dnwell, nwell, junction


def measure(layout, top):
    """The Wells of the top cell of a flattened klayout layout.

    dnwell meets the substrate over its area and edge. The p-well is dnwell outside n-well, and its
    edge is the perimeter of every island. n-well outside dnwell meets the substrate over its area
    and over the part of its edge that does not lie on the dnwell's edge.
    """
    dnwell, nwell, junction = _wells_of(layout, top)
    pwell = (dnwell - nwell).merged()
    outside = (nwell - dnwell).merged()
    shared_edge = (outside.edges() & dnwell.edges()).length()
    return Wells(junction(dnwell), junction(pwell), junction(outside, outside.perimeter() - shared_edge))


def supply_wells(layout, top):
    """The p-well junction of the top cell and the junction of its n-wells that do not touch dnwell.

    A DAC's n-well ring sits on the dnwell at VSS, and its other n-wells at VDD meet the
    substrate over their whole area and edge.
    """
    dnwell, nwell, junction = _wells_of(layout, top)
    return junction((dnwell - nwell).merged()), junction(nwell.not_interacting(dnwell).merged())


def block_wells(gds_folder, block):
    """The Wells of a block from its GDS files, one cell a file."""
    return measure(flat_layout(gds_folder, block), block)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.benches.wells", description=__doc__)
    parser.add_argument("folder", help="folder of the GDS files, one cell a file")
    parser.add_argument("block", help="top cell")
    args = parser.parse_args(argv)
    try:
        wells = block_wells(args.folder, args.block)
    except LayoutProblem as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1
    for name, junction in (("dnwell to substrate", wells.dnwell), ("p-well to dnwell", wells.pwell),
                           ("n-well to substrate outside dnwell", wells.nwell_outside)):
        print(f"{args.block}: {name}: {junction.islands} islands, {junction.area:.2f} um2, {junction.edge:.2f} um of edge")
    return 0


if __name__ == "__main__":
    sys.exit(main())

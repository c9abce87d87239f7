"""Command line: build the analog tiles, with every input checked before anything is written."""
import argparse
import sys

from eisberg.compile.runner import refuse, write_views
from eisberg.primitives.analog import InputError, guard_ring_tile, mirror_nfet, mirror_pfet, pair_nfet
from eisberg.primitives.decap import decap_mim
from eisberg.primitives.pnp import diode_pnp


def parser():
    top = argparse.ArgumentParser(prog="eisberg.compile.tiles", description=__doc__)
    top.add_argument("--out", default="build", help="folder for gds/, spice/ and mag/")
    top.add_argument("--mag", action="store_true", help="also write Magic views with scripts/gds2mag.tcl")
    tiles = top.add_subparsers(dest="tile", required=True)
    for kind in ("p", "n"):
        ring = tiles.add_parser(f"guard_ring_{kind}", help=f"a closed {kind}+ ring on li alone, to look at; "
                                                          "it is signed off inside the tiles that it guards")
        ring.add_argument("--width", type=float, default=5.0, help="inner width, um")
        ring.add_argument("--height", type=float, default=5.0, help="inner height, um")
    pair = tiles.add_parser("pair_nfet", help="two nfet_01v8 in ABBA inside a p+ ring")
    mirrors = [tiles.add_parser("mirror_nfet", help="an nfet_01v8 mirror 1:N inside a p+ ring"),
               tiles.add_parser("mirror_pfet", help="a pfet_01v8 mirror 1:N in an n-well inside an n+ ring")]
    for command, length in [(pair, 1.0)] + [(mirror, 2.0) for mirror in mirrors]:
        command.add_argument("--width", type=float, default=2.0, help="finger width, um")
        command.add_argument("--length", type=float, default=length, help="finger length, um")
    pair.add_argument("--fingers", type=int, default=4, help="fingers per device, 4 to 16 in steps of 4")
    for mirror in mirrors:
        mirror.add_argument("--ratio", type=int, default=2, help="N of the ratio 1:N, 1 to 4")
    decap = tiles.add_parser("decap_mim", help="cap_mim_m3_1 units between VDD on met4 and VSS on met3")
    decap.add_argument("--width", type=float, default=10.0, help="unit plate width, 2 to 30 um")
    decap.add_argument("--length", type=float, default=10.0, help="unit plate length, 2 to 30 um")
    decap.add_argument("--columns", type=int, default=2, help="units in x, 1 to 16")
    decap.add_argument("--rows", type=int, default=2, help="units in y, 1 to 16")
    diode = tiles.add_parser("diode_pnp", help="pnp_05v5 diodes in a row inside a p+ ring")
    diode.add_argument("--emitter", type=float, default=3.4, help="emitter side, the kit's 0.68 or 3.4 um")
    diode.add_argument("--count", type=int, default=1, help="devices in parallel, 1 to 8")
    return top


def draw(args):
    if args.tile.startswith("guard_ring_"):
        return guard_ring_tile(args.tile[-1], args.width, args.height)
    if args.tile == "pair_nfet":
        return pair_nfet(args.width, args.length, args.fingers)
    if args.tile == "decap_mim":
        return decap_mim(args.width, args.length, args.columns, args.rows)
    if args.tile == "diode_pnp":
        return diode_pnp(args.emitter, args.count)
    mirror = mirror_nfet if args.tile == "mirror_nfet" else mirror_pfet
    return mirror(args.width, args.length, args.ratio)


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        cell = draw(args)
    except InputError as error:
        return refuse(error)
    devices = len(cell.devices) + len(cell.capacitors) + len(cell.bipolars) + len(cell.instances)
    print(f"eisberg: drawing {cell.name}, {devices} devices and units, {cell.width / 1000:g} x {cell.height / 1000:g} um")
    write_views([cell], args.out, args.mag)
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys

import coqline
from coqline import prim


def primitive_cells(k):
    """The primitive test cells that prim_KIT signs off."""
    cells = [
        prim.mos(k, 1.0, 0.15, 4, "nfet", name="mos_nfet"),
        prim.mos(k, 1.0, 0.15, 4, "pfet", name="mos_pfet"),
        prim.pair(k, 2.0, 0.5, fingers=8, place="ABBA", dummies=2),
        prim.mirror(k, ratio=(1, 4), place="common_centroid", w=2.0, l=1.0),
    ]
    cells.append(prim.guard_ring(k, around=prim.pair(k, 2.0, 0.5, fingers=8, place="ABBA", dummies=2), tap="p",
                                 name="pair_ring"))
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="coqline")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("prim", help="draw the primitive test cells of a kit")
    build.add_argument("--kit", default="sky130A")
    build.add_argument("--out", default=None)
    arguments = parser.parse_args(argv)
    try:
        k = coqline.kit(arguments.kit)
        cells = primitive_cells(k)
    except (coqline.KitError, prim.RequestError) as error:
        print(f"coqline: {error}", file=sys.stderr)
        return 2
    out = arguments.out or f"build/{arguments.kit}/prim"
    for cell in cells:
        gds, spice = cell.write(f"{out}/{cell.name}")
        print(f"wrote {gds} and {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

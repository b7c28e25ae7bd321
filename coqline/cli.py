import argparse
import sys

import coqline
from coqline import prim
from coqline.layout import LayoutError


def primitive_cells(k):
    """The primitive test cells that prim_KIT signs off."""
    return [
        prim.mos(k, 1.0, 0.15, 4, "nfet", name="mos_nfet"),
        prim.mos(k, 1.0, 0.15, 4, "pfet", name="mos_pfet"),
        prim.pair(k, 2.0, 0.5, fingers=8, place="ABBA", dummies=2, name="pair"),
        prim.mirror(k, ratio=(1, 4), place="common_centroid", w=2.0, l=1.0, name="mirror"),
        prim.guard_ring(k, around=prim.pair(k, 2.0, 0.5, fingers=8, place="ABBA", dummies=2), tap="p", name="pair_ring"),
        prim.mirror(k, ratio=(3, 5), w=1.5, l=0.8, name="mirror_long"),
        prim.guard_ring(k, around=prim.mirror(k, ratio=(1, 8), w=1.0, l=0.5, kind="pfet"), tap="n",
                        name="mirror_pfet_nring"),
        prim.mirror(k, ratio=(3, 4), w=3.405, l=0.325, name="mirror_halfgrid"),
    ]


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
        try:
            gds, spice = cell.write(f"{out}/{cell.name}")
        except LayoutError as error:
            print(f"coqline: {error}", file=sys.stderr)
            return 2
        print(f"wrote {gds} and {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

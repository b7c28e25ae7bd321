import argparse
import sys

import coqline
from coqline import blocks, prim
from coqline.layout import Cell, Device, LayoutError, writable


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
        prim.cap_array(k, unit_ff=250, groups=(1, 30), name="cap_array"),
        prim.res_serp(k, ohms=1e6, name="res_serp"),
        shielded_gate(k),
    ]


def shielded_gate(k):
    """An input route as a block draws one: 100 um of met2 under its shield into the gate of an NMOS whose source
    and body are the shield's VSS. signoff's LVS has nothing to compare in a cell without a device."""
    guard = prim.shield(k, net="IN", length=100.0, width=0.3, space=0.5, layer="met2")
    device = prim.mos(k, 2.0, 0.5, 4, "nfet")
    pins = {pin.name: pin.box for pin in device.pins}
    route = guard.record["shields"][0]["boxes"]["route"]
    top = guard.record["shields"][0]["boxes"]["top"]
    x = k.snap(route[2] + 2.0 - device.bbox()[0])
    y = k.snap((route[1] + route[3]) / 2 - (pins["G"][1] + pins["G"][3]) / 2)
    cell = Cell(k, "shield_in", ports=["IN", "D", "VSS"])
    cell.place(guard)
    cell.place(device, x, y)

    # gate on the route's line, source and body reached by a met3 strap from the top shield
    cell.rect("met2", route[2], route[1], x + pins["G"][0] + 1.0, route[3])
    right = x + pins["S"][2]
    cell.rect("met3", route[2] - 1.0, top[1], right - 0.1, top[3])
    cell.rect("met3", right - 0.7, y + pins["B"][1] - 0.1, right - 0.1, top[3])
    size = k.rule("via2_size")
    for net in ("S", "B"):
        middle = y + (pins[net][1] + pins[net][3]) / 2
        cell.cut("via2", right - 0.5, middle - size / 2, size)

    cell.pin("IN", "met2", route)
    cell.pin("D", "met2", (x + pins["D"][0], y + pins["D"][1], x + pins["D"][2], y + pins["D"][3]))
    cell.pin("VSS", "met3", top)
    cell.devices.append(Device("M1", device.devices[0].model, ("D", "IN", "VSS", "VSS"), 2.0, 0.5, 4))
    cell.record.update(added_fF=guard.record["added_fF"], shields=guard.record["shields"])
    return cell


def _ctia(arguments):
    try:
        tia = blocks.ctia(coqline.kit(arguments.kit))
    except (coqline.KitError, prim.RequestError) as error:
        print(f"coqline: {error}", file=sys.stderr)
        return 2
    try:
        spice = tia.write(arguments.out or f"build/{arguments.kit}/ctia")
    except LayoutError as error:
        print(f"coqline: {error}", file=sys.stderr)
        return 2
    print(f"wrote {spice}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="coqline")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("prim", help="draw the primitive test cells of a kit")
    build.add_argument("--kit", default="sky130A")
    build.add_argument("--out", default=None)
    amplifier = commands.add_parser("ctia", help="net the charge amplifier of a kit from its sizing")
    amplifier.add_argument("--kit", default="sky130A")
    amplifier.add_argument("--out", default=None)
    arguments = parser.parse_args(argv)
    if arguments.command == "ctia":
        return _ctia(arguments)
    try:
        k = coqline.kit(arguments.kit)
        cells = primitive_cells(k)
    except (coqline.KitError, prim.RequestError) as error:
        print(f"coqline: {error}", file=sys.stderr)
        return 2
    out = arguments.out or f"build/{arguments.kit}/prim"
    try:
        # every cell's folder is checked before the first is written, so a refused run writes nothing
        for cell in cells:
            writable(f"{out}/{cell.name}", cell.outputs())
        written = [cell.write(f"{out}/{cell.name}") for cell in cells]
    except LayoutError as error:
        print(f"coqline: {error}", file=sys.stderr)
        return 2
    for gds, spice in written:
        print(f"wrote {gds} and {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import math
import re

import coqline
from coqline import prim
from coqline.layout import Cell
from coqline.prim import row

# Magic's share of an edge's fringe that reaches a distance d is 2 / pi x atan(m d), with its own rounding of 2 / pi
FRINGE_SHARE = 0.6366


def stack(k, layer):
    """The metal above a routing layer and the via between them."""
    metals = [f"met{number}" for number in range(1, 10) if k.has(f"met{number}")]
    usable = [name for name in metals if k.has(f"met{int(name[3:]) + 1}") and k.has(f"via{name[3:]}")]
    if layer not in metals:
        raise prim.RequestError(f"layer must be a metal of {k.name} with a metal above it ({', '.join(usable)}), "
                                f"not {layer!r}")
    if layer not in usable:
        raise prim.RequestError(f"{layer} has no metal above it that the shield can draw on {k.name}, so nothing can "
                                f"shield it from above; use {', '.join(usable)}")
    number = int(layer[3:])
    return f"met{number + 1}", f"via{number}"


def _fringe(multiplier, distance):
    return FRINGE_SHARE * math.atan(multiplier * distance)


def added_capacitance(k, layer, length, width, space):
    """What the shields add to the route's capacitance (fF), figured as Magic extracts it: the top shield's overlap,
    and along each long edge the sidewall coupling to the side shield, the fringe up into the top shield over the gap,
    less the fringe to the substrate that the side shield blocks."""
    table = k.capacitance
    if not table:
        raise coqline.KitError(f"the {k.name} kit file has no [capacitance] table, so no shield can be figured")
    if k.own(layer) not in table:
        raise coqline.KitError(f"{k.name} has no capacitance coefficients for {layer}")
    own = table[k.own(layer)]
    halo = table["halo"]["value"]
    multiplier = table["fringe_multiplier"]["value"]
    overlap = own["overlap_above"] * width * length
    if space < halo:
        sidewall = own["sidewall"] / (space + own["sidewall_offset"])
        upward = own["fringe_above"] * _fringe(multiplier * own["overlap_above"], space)
        blocked = own["perimeter"] * (1 - _fringe(multiplier * own["area"], space))
    else:
        # beyond the halo Magic sees no side shield, only the top shield over the whole halo
        sidewall, blocked = 0.0, 0.0
        upward = own["fringe_above"] * _fringe(multiplier * own["overlap_above"], halo)
    return (overlap + 2 * length * (sidewall + upward - blocked)) / 1000


def _size(k, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise prim.RequestError(f"{name} must be a positive number of um, not {value!r}")
    if abs(k.snap(value) - value) > 1e-9:
        raise prim.RequestError(f"{name} = {value} is off the {k.grid} um grid")
    return k.snap(value)


def _label(value):
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")


def _enclosure(k, metal, via):
    """The largest enclosure of a via that the metal needs on any side."""
    names = (f"{metal}_enclose_{via}", f"{metal}_enclose_{via}_end")
    return max(k.rule(name) for name in names if k.has(name))


def shield(k, net="IN", length=100.0, width=0.3, space=0.5, layer="met2", name=None):
    """A straight route of net on layer with VSS metal beside it on both sides, space um away, and over it on the
    metal above, the side shields joined to the top one by a row of vias each: ports net and VSS."""
    prim.drawn(k)
    if not isinstance(net, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net):
        raise prim.RequestError(f"net must be a plain net name, not {net!r}")
    if net.upper() == "VSS":
        raise prim.RequestError("net can't be VSS, which is the shields' own net")
    above, via = stack(k, layer)
    length, width, space = (_size(k, key, value) for key, value in (("length", length), ("width", width), ("space", space)))
    wide = width > k.rule(f"{layer}_wide")
    least_width = k.rule(f"{layer}_width")
    least_space = k.rule(f"{layer}_space_wide" if wide else f"{layer}_space")
    if width < least_width:
        raise prim.RequestError(f"width = {width} um is below {k.cite(f'{layer}_width')} ({least_width} um)")
    if space < least_space:
        rule = k.cite(f"{layer}_space_wide" if wide else f"{layer}_space")
        reason = f" for a route wider than {k.rule(f'{layer}_wide')} um" if wide else ""
        raise prim.RequestError(f"space = {space} um is below {rule} ({least_space} um){reason}")

    size, gap = k.rule(f"{via}_size"), k.rule(f"{via}_space")
    enclose = k.ceil(max(_enclosure(k, layer, via), _enclosure(k, above, via)))
    side = max(round(size + 2 * enclose, 6), least_width)
    area = k.rule(f"{layer}_area")
    shortest = k.ceil(max(size + 2 * enclose, area / width, area / side, least_width))
    if length < shortest:
        raise prim.RequestError(f"length = {length} um is below the {shortest} um that a via in each side shield and "
                                f"{k.cite(f'{layer}_area')} on the route need")

    cell = Cell(k, name or f"shield_{net}_{layer}_l{_label(length)}_w{_label(width)}_s{_label(space)}", ports=[net, "VSS"])
    route = cell.rect(layer, 0, 0, length, width)
    sides = [cell.rect(layer, 0, -space - side, length, -space),
             cell.rect(layer, 0, width + space, length, width + space + side)]
    top = cell.rect(above, 0, -space - side, length, width + space + side)

    # vias along the middle of each side shield
    span = length - 2 * enclose
    xs = row._column(k, enclose, length - enclose, size, gap, row._count(span, size, gap))
    for _, low, _, high in sides:
        for x in xs:
            cell.cut(via, x, low + (high - low - size) / 2, size)

    cell.pin(net, layer, route)
    cell.pin("VSS", above, top)
    added = added_capacitance(k, layer, length, width, space)
    cell.record.update(net=net, layer=layer, above=above, length=length, width=width, space=space,
                       added_fF=round(added, 3),
                       shields=[{"net": net, "shield_net": "VSS", "layers": [layer, above], "space": space,
                                 "boxes": {"route": route, "sides": sides, "top": top}}])
    return cell

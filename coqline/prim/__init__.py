import math

import coqline
from coqline.layout import Cell, Device
from coqline.prim import row


class RequestError(ValueError):
    pass


def drawn(k):
    """Refuse a kit whose layer stack the generators don't draw yet."""
    if k.name not in coqline.DRAWN_KITS:
        raise RequestError(f"no primitive is drawn on {k.name} yet; the kits drawn so far are {', '.join(coqline.DRAWN_KITS)}")


def _check_size(k, kind, w, l, fingers):
    drawn(k)
    device = k.device(kind)
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise RequestError(f"{name} must be a positive number of um, not {value!r}")
    if w < device["w_min"] or not device["l_min"] <= l <= device["l_max"]:
        raise RequestError(f"{device['model']} needs w >= {device['w_min']} and l from {device['l_min']} to "
                           f"{device['l_max']} um, not w={w} l={l}")
    for name, value in (("w", w), ("l", l)):
        if abs(k.snap(value) - value) > 1e-9:
            raise RequestError(f"{name} = {value} is off the {k.grid} um grid")
    contacted = round(k.rule("licon_size") + 2 * k.rule("diff_enclose_licon"), 6)
    if w < contacted:
        raise RequestError(f"w = {w} um can't hold a contact of {k.cite('licon_size')} inside {k.cite('diff_enclose_licon')}; "
                           f"the rows draw fingers of at least {contacted} um")
    if w > device.get("w_max", math.inf):
        raise RequestError(f"{device['model']} is fitted for fingers up to {device['w_max']} um wide, not w = {w}; "
                           "use more fingers")
    if w > row.widest(k):
        raise RequestError(f"a finger of w = {w} um can't keep its diffusion within {k.cite('latchup_tap_distance')} "
                           f"of the row's taps; use fingers of at most {row.widest(k)} um")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise RequestError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    return device


def _name(*parts):
    return "_".join(map(str, parts)).replace(".", "p")


def _pins(cell, geometry):
    for net, boxes in geometry.tracks.items():
        cell.pin(net, "met2", boxes[0])


def mos(k, w, l, fingers=1, kind="nfet", name=None):
    """One multi-finger transistor with its body taps: ports D G S B."""
    device = _check_size(k, kind, w, l, fingers)
    cell = Cell(k, name or _name("mos", kind, f"w{w:g}", f"l{l:g}", f"f{fingers}"), ports=["D", "G", "S", "B"])
    diffusion = ["S" if i % 2 == 0 else "D" for i in range(fingers + 1)]
    geometry = row.draw(cell, k, kind, w, l, diffusion, ["G"] * fingers, "B")
    _pins(cell, geometry)
    cell.devices.append(Device("M1", device["model"], ("D", "G", "S", "B"), w, l, fingers))
    cell.record.update(kind=kind, w=w, l=l, fingers=fingers, order=["M1"] * fingers,
                       groups=[{"name": "M1", "box": geometry.diffusion, "tap": device["body"]}])
    cell.geometry = geometry
    return cell


def _units(sequence, rail, drains, gate_of):
    """Diffusion and gate nets for units of two fingers sharing their middle (drain) strip, rail on the outer strips."""
    diffusion, gates = [rail], []
    for unit in sequence:
        diffusion += [drains[unit], rail]
        gates += [gate_of[unit]] * 2
    return diffusion, gates


def pair(k, w, l, fingers=8, place="ABBA", dummies=2, kind="nfet", name=None):
    """Interdigitated matched pair with a common source: ports DA DB GA GB S B.
    fingers is per device, in units of two that share a drain; dummies is the total of dummy fingers, half at each end."""
    if isinstance(w, (tuple, list)):
        if len(w) != 2 or w[0] != w[1]:
            raise RequestError(f"a matched pair takes one width for both devices, not {tuple(w)}")
        w = w[0]
    device = _check_size(k, kind, w, l, fingers)
    if fingers % 2:
        raise RequestError(f"fingers per device must be even (units of two share a drain), not {fingers}")
    if not place or set(place) - {"A", "B"} or place.count("A") != place.count("B"):
        raise RequestError(f"place must hold A and B equally often, such as 'ABBA', not {place!r}")
    units = fingers // 2
    if units % place.count("A"):
        raise RequestError(f"{fingers} fingers per device don't fill whole repeats of {place!r}")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0 or dummies % 2:
        raise RequestError(f"dummies is the total of dummy fingers, an even number split over both ends, not {dummies!r}")
    sequence = place * (units // place.count("A"))
    diffusion, gates = _units(sequence, "S", {"A": "DA", "B": "DB"}, {"A": "GA", "B": "GB"})
    side = dummies // 2
    diffusion = ["S"] * side + diffusion + ["S"] * side
    gates = ["S"] * side + gates + ["S"] * side
    name = name or _name("pair", kind, f"w{w:g}", f"l{l:g}", f"f{fingers}", place, f"d{dummies}")
    cell = Cell(k, name, ports=["DA", "DB", "GA", "GB", "S", "B"])
    geometry = row.draw(cell, k, kind, w, l, diffusion, gates, "B")
    _pins(cell, geometry)
    model = device["model"]
    cell.devices += [Device("MA", model, ("DA", "GA", "S", "B"), w, l, fingers),
                     Device("MB", model, ("DB", "GB", "S", "B"), w, l, fingers)]
    if dummies:
        cell.devices.append(Device("MDUM", model, ("S", "S", "S", "B"), w, l, dummies))
    order = ["D"] * side + [unit for unit in sequence for _ in range(2)] + ["D"] * side
    cell.record.update(kind=kind, w=w, l=l, fingers=fingers, place=place, dummies=dummies, order=order,
                       groups=[{"name": "pair", "box": geometry.diffusion, "tap": device["body"]}])
    cell.geometry = geometry
    return cell


def symmetric(counts):
    """A sequence of the labels 'A' and 'B' whose halves mirror each other, so both share one centroid.
    Where both counts are odd there is no such row, so every count is doubled."""
    a, b = counts
    if a % 2 and b % 2:
        a, b = 2 * a, 2 * b
    half = []
    half_a, half_b = a // 2, b // 2
    for index in range(half_a + half_b):
        # spread the rarer label evenly through the half
        want_a = round((index + 1) * half_a / (half_a + half_b)) - half.count("A")
        half.append("A" if want_a > 0 else "B")
    centre = "A" * (a % 2) + "B" * (b % 2)
    return "".join(half) + centre + "".join(reversed(half))


def mirror(k, ratio=(1, 4), place="common_centroid", w=2.0, l=1.0, dummies=2, kind="nfet", name=None):
    """Current mirror of unit devices (two fingers each), input diode-connected: ports IN OUT and the rail
    (VSS for nfet, VDD for pfet), which is the sources and the body."""
    if place != "common_centroid":
        raise RequestError(f"mirror place must be 'common_centroid', not {place!r}")
    try:
        a, b = (int(part) for part in ratio)
        exact = all(int(part) == part for part in ratio) and len(ratio) == 2
    except (TypeError, ValueError):
        exact = False
    if not exact or a < 1 or b < 1:
        raise RequestError(f"ratio must be two whole numbers of units, each at least 1, not {ratio!r}")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0 or dummies % 2:
        raise RequestError(f"dummies is the total of dummy fingers, an even number, not {dummies!r}")
    device = _check_size(k, kind, w, l, 2)
    rail = "VSS" if kind == "nfet" else "VDD"
    sequence = symmetric((a, b))
    diffusion, gates = _units(sequence, rail, {"A": "IN", "B": "OUT"}, {"A": "IN", "B": "IN"})
    side = dummies // 2
    diffusion = [rail] * side + diffusion + [rail] * side
    gates = [rail] * side + gates + [rail] * side
    name = name or _name("mirror", kind, f"{a}x{b}", f"w{w:g}", f"l{l:g}", f"d{dummies}")
    cell = Cell(k, name, ports=["IN", "OUT", rail])
    geometry = row.draw(cell, k, kind, w, l, diffusion, gates, rail)
    _pins(cell, geometry)
    model = device["model"]
    cell.devices += [Device("MIN", model, ("IN", "IN", rail, rail), w, l, 2 * sequence.count("A")),
                     Device("MOUT", model, ("OUT", "IN", rail, rail), w, l, 2 * sequence.count("B"))]
    if dummies:
        cell.devices.append(Device("MDUM", model, (rail, rail, rail, rail), w, l, dummies))
    order = ["D"] * side + [unit for unit in sequence for _ in range(2)] + ["D"] * side
    cell.record.update(kind=kind, w=w, l=l, ratio=(a, b), units_per_ratio=sequence.count("A") // a, sequence=sequence, order=order,
                       groups=[{"name": "mirror", "box": geometry.diffusion, "tap": device["body"]}])
    cell.geometry = geometry
    return cell


def _body(cell):
    """The tap type that every device group of a cell has, or None where they differ or none is recorded."""
    kinds = {group.get("tap") for group in cell.record.get("groups", [])}
    return kinds.pop() if len(kinds) == 1 else None


def guard_ring(k, around, tap="p", net=None, space=1.0, name=None):
    """A closed tap ring in diffusion, li and met1 around a cell. A ring of the inner devices' own tap type is on
    their body net (B, else the rail) and strapped in met1 to the inner body taps; a p ring around anything else is
    on VSS and an n ring on VDD, each with a pin of its own. An n ring around cells that are all PMOS shares their
    n-well; around anything else its own well ring keeps the well spacing, and space grows where it must."""
    drawn(k)
    if not isinstance(around, Cell):
        raise RequestError(f"around must be a drawn cell, not {around!r}")
    if tap not in ("p", "n"):
        raise RequestError(f"tap must be 'p' or 'n', not {tap!r}")
    if isinstance(space, bool) or not isinstance(space, (int, float)) or not math.isfinite(space) or space < 0.5:
        raise RequestError(f"space must be at least 0.5 um, not {space!r}")
    rail = "VSS" if tap == "p" else "VDD"
    inside = getattr(around, "geometry", None)
    body_net = inside.body_net if inside is not None and inside.body_tap == tap else None
    net = net or body_net or rail
    if not isinstance(net, str) or not net.isidentifier():
        raise RequestError(f"net must be a plain net name, not {net!r}")
    strap = net == body_net
    if net in around.ports and not strap:
        raise RequestError(f"a {tap} ring on {net} would need joining to {net} inside {around.name}, which only its "
                           f"{tap} body taps can do; give the ring a net of its own")

    x0, y0, x1, y1 = around.bbox()
    width = k.rule("licon_size") + 2 * k.rule("tap_enclose_licon_end")
    well = k.rule("nwell_enclose_ntap")
    ring_well = max(width + 2 * well, k.rule("nwell_width"))
    pad = (ring_well - width) / 2
    wells = around.gds.get_polygons(layer=k.layer("nwell")[0], datatype=k.layer("nwell")[1]) if tap == "n" else []
    pmos_only = _body(around) == "n" and not any(ring["tap"] == "p" for ring in around.rings)
    shared = tap == "n" and pmos_only and bool(wells) and strap
    if tap == "n" and not shared:
        # the ring's well reaches pad inside the ring, so clear the inner wells and n diffusion from there
        wanted = k.rule("nwell_space_ndiff") + pad
        if wells:
            (wx0, wy0), (wx1, wy1) = gdstk_box(wells)
            margin = min(wx0 - x0, wy0 - y0, x1 - wx1, y1 - wy1)
            wanted = max(wanted, k.rule("nwell_space") + pad - margin)
        space = max(space, k.ceil(wanted))

    cell = Cell(k, name or _name(around.name, f"{tap}ring", net, f"s{space:g}"),
                ports=list(around.ports) + ([] if net in around.ports else [net]))
    cell.place(around)
    cell.pins += around.pins
    cell.devices += around.devices
    cell.rings += around.rings
    inner = (k.snap(x0 - space), k.snap(y0 - space), k.snap(x1 + space), k.snap(y1 + space))
    outer = (inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width)
    implant = ring_implant(k, tap)
    enclose = k.rule("implant_enclose_diff")
    sides = [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
             (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])]
    for side in sides:
        cell.rect("tap", *side)
    if implant:
        cell.rect(implant, outer[0] - enclose, outer[1] - enclose, outer[2] + enclose, inner[1] + enclose)
        cell.rect(implant, outer[0] - enclose, inner[3] - enclose, outer[2] + enclose, outer[3] + enclose)
        cell.rect(implant, outer[0] - enclose, inner[1] + enclose, inner[0] + enclose, inner[3] - enclose)
        cell.rect(implant, inner[2] - enclose, inner[1] + enclose, outer[2] + enclose, inner[3] - enclose)
    if shared:
        cell.rect("nwell", outer[0] - pad, outer[1] - pad, outer[2] + pad, outer[3] + pad)
    elif tap == "n":
        for side in ((outer[0] - pad, outer[1] - pad, outer[2] + pad, outer[1] - pad + ring_well),
                     (outer[0] - pad, outer[3] + pad - ring_well, outer[2] + pad, outer[3] + pad),
                     (outer[0] - pad, outer[1] - pad, outer[0] - pad + ring_well, outer[3] + pad),
                     (outer[2] + pad - ring_well, outer[1] - pad, outer[2] + pad, outer[3] + pad)):
            cell.rect("nwell", *side)
    centre = _ring_contacts(cell, k, inner, outer)
    strapped = []
    if strap:
        for left, right, bottom in inside.body_strap:
            cell.rect("met1", left, outer[1] + 0.1, right, bottom + 0.3)
            strapped.append((left, right))
    else:
        mid = k.snap((outer[0] + outer[2]) / 2)
        cell.pin(net, "met1", (mid - 0.5, outer[1] + 0.06, mid + 0.5, inner[1] - 0.06))
    half = k.rule("mcon_size") / 2 + k.rule("met1_enclose_mcon_end")
    cell.geometry = row.Geometry(body_strap=[(x - half, x + half, centre[1] - half) for x in (centre[0], centre[2])],
                                 body_net=net, body_tap=tap)
    cell.rings.append({"tap": tap, "net": net, "inner": inner, "outer": outer, "around": around.name,
                       "strapped": strapped, "shared_well": shared})
    cell.record = dict(around.record, ring={"tap": tap, "net": net, "space": space, "shared_well": shared})
    return cell


def ring_implant(k, tap):
    """The implant of a p or n tap: the body tap of the kit's nfet or pfet, "" where the kit dopes it by default."""
    return k.device("nfet" if tap == "p" else "pfet")["tap_implant"]


def gdstk_box(polygons):
    xs = [x for polygon in polygons for x, _ in polygon.points]
    ys = [y for polygon in polygons for _, y in polygon.points]
    return (min(xs), min(ys)), (max(xs), max(ys))


def _ring_contacts(cell, k, inner, outer):
    contact, space = k.rule("licon_size"), k.rule("licon_space")
    mcon, mspace = k.rule("mcon_size"), k.rule("mcon_space")
    li_margin = row._pad_metal_end(k)
    metal_margin = k.rule("met1_enclose_mcon_end")
    width = outer[2] - inner[2]
    middle = width / 2
    # li and met1 rings follow the diffusion ring's centre line
    li_half = contact / 2 + li_margin
    m_half = mcon / 2 + metal_margin
    centre = (outer[0] + middle, outer[1] + middle, outer[2] - middle, outer[3] - middle)
    conductors = ((li_half, "li"), (m_half, "met1")) if k.has("li") else ((m_half, "met1"),)
    for half, layer in conductors:
        cell.rect(layer, centre[0] - half, centre[1] - half, centre[2] + half, centre[1] + half)
        cell.rect(layer, centre[0] - half, centre[3] - half, centre[2] + half, centre[3] + half)
        cell.rect(layer, centre[0] - half, centre[1] + half, centre[0] + half, centre[3] - half)
        cell.rect(layer, centre[2] - half, centre[1] + half, centre[2] + half, centre[3] - half)
    cuts = ((contact, space, "licon"), (mcon, mspace, "mcon")) if k.has("li") else ((contact, space, "licon"),)
    for size, gap, layer in cuts:
        horizontal = row._column(k, centre[0] - size / 2, centre[2] + size / 2, size, gap,
                                 row._count(centre[2] - centre[0] + size, size, gap))
        for x in horizontal:
            for y in (centre[1], centre[3]):
                cell.cut(layer, x, y - size / 2, size)
        low, high = centre[1] + size / 2 + gap, centre[3] - size / 2 - gap
        vertical = row._column(k, low, high, size, gap, row._count(high - low, size, gap))
        for y in vertical:
            for x in (centre[0], centre[2]):
                cell.cut(layer, x - size / 2, y, size)
    return centre


# the passive primitives import RequestError from here
from coqline.prim.caps import cap_array  # noqa: E402
from coqline.prim.res import res_serp  # noqa: E402
from coqline.prim.shield import shield  # noqa: E402

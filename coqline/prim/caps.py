import math

from coqline.layout import Cell, Device
from coqline.prim import RequestError, drawn
from coqline.sizing import passives

MODEL = "sky130_fd_pr__cap_mim_m3_1"
TOP_TRACK = 0.6
BOTTOM_TRACK = 0.5
TRUNK = 1.0
TRUNK_SPACE = 0.4
# sky130A's bounds on a request: a unit at most 30 um a side, the largest that the kit's own Magic generator of
# cap_mim_m3_1 draws (its wmax and lmax), and an array whose unit pitches, dummies included, cover at most the
# whole channel's area goal of 60,000 um2
MOST_SIDE = 30.0
MOST_AREA = 60000.0

# on ihp-sg13g2, the plan-view gap between the topmetal1 and metal4 tracks of a row and the metal5 share of the cell
TRACK_GAP = 1.0
METAL5_SHARE = 0.5


def unit_side(k, unit_ff):
    """The side (um) of a square unit of unit_ff at the typical corner, from the kit model with its edge term."""
    side = k.snap(passives.read(k, "tt").side(unit_ff * 1e-15))
    if side < k.rule("capm_width"):
        raise RequestError(f"a unit of {unit_ff} fF is {side} um wide, under {k.cite('capm_width')} "
                           f"({k.rule('capm_width')} um)")
    return side


def placement(groups):
    """Rows of group indices (0, 1, ...) and None for dummies: the units of every group sit in pairs mirrored
    through the array's centre, an odd group's last unit at the centre, with one ring of dummies around."""
    total = sum(groups)
    odd = [index for index, count in enumerate(groups) if count % 2]
    columns = max(1, math.ceil(math.sqrt(total)))
    rows = max(1, math.ceil(total / columns))
    if odd:
        columns += 1 - columns % 2
        rows += 1 - rows % 2
        while (rows - 2) * columns >= total and rows > 1:
            rows -= 2
    grid = [[None] * columns for _ in range(rows)]
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    cells = sorted(((x, y) for y in range(rows) for x in range(columns)),
                   key=lambda cell: ((cell[0] - centre[0]) ** 2 + (cell[1] - centre[1]) ** 2,
                                     math.atan2(cell[1] - centre[1], cell[0] - centre[0])))
    left = list(groups)
    if odd:
        x, y = int(centre[0]), int(centre[1])
        grid[y][x] = odd[0]
        left[odd[0]] -= 1
    pairs, seen = [], set()
    for x, y in cells:
        mate = (columns - 1 - x, rows - 1 - y)
        if (x, y) in seen or (x, y) == mate:
            continue
        seen |= {(x, y), mate}
        pairs.append(((x, y), mate))
    for first, second in pairs:
        # the group furthest behind its share of the pairs so far takes the next pair
        waiting = [index for index in range(len(groups)) if left[index] >= 2]
        if not waiting:
            break
        index = max(waiting, key=lambda i: (left[i] / groups[i], groups[i], -i))
        for x, y in (first, second):
            grid[y][x] = index
        left[index] -= 2
    ring = [[None] * (columns + 2)] + [[None] + line + [None] for line in grid] + [[None] * (columns + 2)]
    return ring


def _request(unit_ff, groups):
    """The group counts of a valid request as whole numbers; a bad unit or group raises."""
    if isinstance(unit_ff, bool) or not isinstance(unit_ff, (int, float)) or not math.isfinite(unit_ff) or unit_ff <= 0:
        raise RequestError(f"unit_ff must be a positive number of fF, not {unit_ff!r}")
    try:
        counts = tuple(groups)
        exact = len(counts) >= 1 and all(not isinstance(c, bool) and int(c) == c and c >= 1 for c in counts)
    except (TypeError, ValueError):
        exact = False
    if not exact:
        raise RequestError(f"groups must be whole numbers of units, each at least 1, not {groups!r}")
    counts = tuple(int(c) for c in counts)
    if sum(count % 2 for count in counts) > 1:
        raise RequestError(f"groups {counts} have more than one odd count; only one group can hold the centre unit")
    return counts


def _nets(groups):
    nets = []
    for index in range(len(groups)):
        nets += [f"TOP{index + 1}", f"BOT{index + 1}"]
    return nets + ["VSS"]


def cap_array(k, unit_ff=250, groups=(1, 30), name=None):
    """Common-centroid array of square cap_mim_m3_1 units with a ring of dummies: ports TOP1 BOT1 TOP2 BOT2 ... VSS.
    Top plates join on met4 tracks along the upper edge of each row and run left to met3 trunks, bottom plates join
    on met2 tracks along the lower edge and run right to trunks on the other side, so that no top wire runs beside
    a bottom wire. Dummies have both plates on VSS, whose trunk is on the left. A kit with cap_cmim (ihp-sg13g2) is
    drawn by cmim_array instead."""
    drawn(k)
    counts = _request(unit_ff, groups)
    if "cap_cmim" in k.devices:
        return cmim_array(k, unit_ff, counts, name)
    side = unit_side(k, unit_ff)
    if side > MOST_SIDE:
        raise RequestError(f"a unit of {unit_ff:g} fF is {side:g} um wide, over the {MOST_SIDE:g} um that a "
                           f"{MODEL} unit may take on {k.name}; use more units")
    if sum(counts) * side ** 2 > MOST_AREA:
        raise RequestError(f"{sum(counts)} units of {unit_ff:g} fF cover {sum(counts) * side ** 2:.6g} um2 of MIM, "
                           f"over the {MOST_AREA:g} um2 that an array may take on {k.name}")
    models = passives.read(k, "tt")
    grid = placement(counts)
    nets = _nets(counts)

    # unit and track geometry
    enclose = k.rule("met3_enclose_capm")
    margin = k.ceil(k.rule("met3_enclose_via2_end") + k.rule("via2_size") + k.rule("capm_space_via2"))
    plate_width = margin + side + enclose
    plate_height = side + 2 * enclose
    pitch_x = k.ceil(plate_width + k.rule("capm_plate_space"))
    pitch_y = k.ceil(plate_height + k.rule("capm_plate_space"))
    top_pitch = TOP_TRACK + k.rule("met4_space")
    bottom_pitch = BOTTOM_TRACK + 2 * k.rule("met2_space")
    top_first = k.rule("capm_enclose_via3") + k.rule("via3_size") / 2 + 0.01
    bottom_first = k.ceil(k.rule("met3_enclose_via2") + k.rule("via2_size") / 2)
    area = len(grid) * len(grid[0]) * pitch_x * pitch_y
    if area > MOST_AREA:
        raise RequestError(f"{sum(counts)} units of {unit_ff:g} fF with their dummies take {area:.6g} um2, over the "
                           f"{MOST_AREA:g} um2 that an array may take on {k.name}")
    most = max(len({line[c] for c in range(len(line))}) for line in grid)
    if top_first + (most - 1) * top_pitch > side - top_first or bottom_first + (most - 1) * bottom_pitch > plate_height - bottom_first:
        raise RequestError(f"a unit of {unit_ff} fF ({side} um) is too small for the tracks of {most} nets in a row; "
                           "use larger units or fewer groups")

    cell = Cell(k, name or "_".join(["caps", f"{unit_ff:g}fF"] + [str(c) for c in counts]).replace(".", "p"),
                ports=nets)
    right = len(grid[0]) * pitch_x - k.rule("capm_plate_space")
    clear = k.ceil(k.rule("capm_plate_space") + 0.3)
    left_nets = ["VSS"] + [net for net in nets if net.startswith("TOP")]
    right_nets = [net for net in nets if net.startswith("BOT")]
    trunk_x = {net: -clear - TRUNK - index * (TRUNK + TRUNK_SPACE) for index, net in enumerate(left_nets)}
    trunk_x.update({net: right + clear + index * (TRUNK + TRUNK_SPACE) for index, net in enumerate(right_nets)})
    reach = {net: [] for net in nets}
    size = k.rule("via2_size")
    for r, line in enumerate(grid):
        y0 = r * pitch_y
        capm_low = y0 + enclose
        top_nets = {c: "VSS" if group is None else f"TOP{group + 1}" for c, group in enumerate(line)}
        bottom_nets = {c: "VSS" if group is None else f"BOT{group + 1}" for c, group in enumerate(line)}
        top_y = {net: k.snap(capm_low + side - top_first - i * top_pitch)
                 for i, net in enumerate(dict.fromkeys(top_nets.values()))}
        bottom_y = {net: k.snap(y0 + bottom_first + i * bottom_pitch)
                    for i, net in enumerate(dict.fromkeys(bottom_nets.values()))}
        for c in range(len(line)):
            x0 = c * pitch_x
            cell.rect("met3", x0, y0, x0 + plate_width, y0 + plate_height)
            capm_x = x0 + margin
            cell.rect("capm", capm_x, capm_low, capm_x + side, capm_low + side)
            _via3_row(cell, k, capm_x + k.rule("capm_enclose_via3"), capm_x + side - k.rule("capm_enclose_via3"),
                      top_y[top_nets[c]])
            cell.cut("via2", x0 + k.rule("met3_enclose_via2_end"), bottom_y[bottom_nets[c]] - size / 2, size)

        # each track from its trunk to the furthest unit that it serves
        for net, y in top_y.items():
            end = max(c for c, other in top_nets.items() if other == net) * pitch_x + plate_width
            cell.rect("met4", trunk_x[net], y - TOP_TRACK / 2, end, y + TOP_TRACK / 2)
            _via3_row(cell, k, trunk_x[net] + 0.15, trunk_x[net] + TRUNK - 0.15, y)
            reach[net].append(y - TOP_TRACK / 2)
        for net, y in bottom_y.items():
            columns = [c for c, other in bottom_nets.items() if other == net]
            if net in right_nets:
                low, high = min(columns) * pitch_x, trunk_x[net] + TRUNK
            else:
                low, high = trunk_x[net], max(columns) * pitch_x + plate_width
            cell.rect("met2", low, y - BOTTOM_TRACK / 2, high, y + BOTTOM_TRACK / 2)
            for x in (trunk_x[net] + 0.15, trunk_x[net] + TRUNK - 0.15 - size):
                cell.cut("via2", x, y - size / 2, size)
            reach[net].append(y - BOTTOM_TRACK / 2)

    # trunks and pins above the array
    top_edge = len(grid) * pitch_y - k.rule("capm_plate_space")
    for net, x in trunk_x.items():
        cell.rect("met3", x, min(reach[net]) - 0.1, x + TRUNK, top_edge + 2.0)
        cell.pin(net, "met3", (x, top_edge + 1.0, x + TRUNK, top_edge + 2.0))

    _finish(cell, "cap_mim", MODEL, grid, counts, unit_ff, side, models.capacitance(side, side),
            lambda c, r: (c * pitch_x + margin + side / 2, r * pitch_y + enclose + side / 2))
    return cell


def _finish(cell, kind, model, grid, counts, unit_ff, side, farads, centre):
    """The devices and the record of an array whose unit is farads and whose unit (c, r) is centred at centre(c, r)."""
    units = [(group, c, r) for r, line in enumerate(grid) for c, group in enumerate(line)]
    for index, count in enumerate(counts):
        cell.devices.append(Device(f"C{index + 1}", model, (f"TOP{index + 1}", f"BOT{index + 1}"), side, side, count))
    dummies = sum(1 for group, _, _ in units if group is None)
    cell.devices.append(Device("CDUM", model, ("VSS", "VSS"), side, side, dummies))
    centres = [centre(c, r) for _, c, r in units]
    cell.record.update(kind=kind, unit_ff=unit_ff, side=side, groups=counts, dummies=dummies,
                       unit_fF=round(farads * 1e15, 3),
                       group_fF=[round(count * farads * 1e15, 3) for count in counts],
                       placement=[["D" if group is None else group + 1 for group in line] for line in grid],
                       units=[{"group": None if group is None else group + 1, "centre": centre}
                              for (group, _, _), centre in zip(units, centres)])


def _cut_row(cell, k, layer, size, space, low, high, y):
    """A row of square cuts between x = low and high, centred on y."""
    count = max(1, int((high - low + space) // (size + space)))
    used = count * size + (count - 1) * space
    start = k.snap(low + (high - low - used) / 2)
    for i in range(count):
        cell.cut(layer, start + i * (size + space), y - size / 2, size)


def _via3_row(cell, k, low, high, y):
    _cut_row(cell, k, "via3", k.rule("via3_size"), k.rule("via3_space"), low, high, y)


def cmim_side(k, unit_ff):
    """The side (um) of a square cap_cmim unit of unit_ff at typical, from the kit's terms C = area w l + perimeter
    2 (w + l)."""
    device = k.device("cap_cmim")
    area, perimeter = device["area_ff_um2"], device["perimeter_ff_um"]
    side = k.snap((math.sqrt(4 * perimeter ** 2 + area * unit_ff) - 2 * perimeter) / area)
    if side < k.rule("mim_width"):
        raise RequestError(f"a unit of {unit_ff} fF is {side} um wide, under {k.cite('mim_width')} "
                           f"({k.rule('mim_width')} um)")
    if side ** 2 < k.rule("mim_area_min"):
        raise RequestError(f"a unit of {unit_ff} fF is {side} um square, {side ** 2:.4f} um2, under "
                           f"{k.cite('mim_area_min')} ({k.rule('mim_area_min')} um2)")
    if side ** 2 > k.rule("mim_area_max"):
        raise RequestError(f"a unit of {unit_ff} fF is {side} um square, {side ** 2:.1f} um2, over "
                           f"{k.cite('mim_area_max')} ({k.rule('mim_area_max')} um2)")
    return side


def cmim_farads(k, side):
    """A square cap_cmim unit at typical."""
    device = k.device("cap_cmim")
    return (device["area_ff_um2"] * side ** 2 + device["perimeter_ff_um"] * 4 * side) * 1e-15


def cmim_array(k, unit_ff, counts, name=None):
    """The array of square cap_cmim units for a request that cap_array has checked. Top plates reach topmetal1 tracks
    through vmim along the upper part of each row, which run left to metal5 trunks; bottom plates drop through via4
    to metal4 tracks along the lower part, which run right to trunks on the other side. No topmetal1 track lies over
    a metal4 track. Units and trunks are spread so that metal5 covers about half of the cell, inside M5.k."""
    side = cmim_side(k, unit_ff)
    grid = placement(counts)
    nets = _nets(counts)

    # unit and track geometry
    enclose = k.rule("metal5_enclose_mim")
    plate = side + 2 * enclose
    gap = max(k.ceil(plate / math.sqrt(METAL5_SHARE) - plate), k.rule("metal5_space_very_wide"))
    pitch = plate + gap
    top_width = k.rule("topmetal1_width")
    top_pitch = top_width + k.rule("topmetal1_space")
    bottom_pitch = BOTTOM_TRACK + k.rule("metal4_space_wide")
    most = max(len(set(line)) for line in grid)
    spare = enclose + side - top_width - (most - 1) * top_pitch - BOTTOM_TRACK - (most - 1) * bottom_pitch
    if spare < TRACK_GAP:
        raise RequestError(f"a unit of {unit_ff} fF ({side} um) is too small for the tracks of {most} nets in a row; "
                           "use larger units or fewer groups")
    trunk = k.ceil(k.rule("topvia1_size") + 2 * k.rule("topmetal1_enclose_topvia1"))
    trunk_space = k.ceil(trunk / METAL5_SHARE - trunk)
    via, via_space, via_end = k.rule("via4_size"), k.rule("via4_space"), k.rule("metal5_enclose_via4_end")
    cut, cut_space, inset = k.rule("vmim_size"), k.rule("vmim_space"), k.rule("mim_enclose_via")
    top_via = k.rule("topvia1_size")

    cell = Cell(k, name or "_".join(["caps", f"{unit_ff:g}fF"] + [str(c) for c in counts]).replace(".", "p"),
                ports=nets)
    right = len(grid[0]) * pitch - gap
    left_nets = ["VSS"] + [net for net in nets if net.startswith("TOP")]
    right_nets = [net for net in nets if net.startswith("BOT")]
    trunk_x = {net: -gap - trunk - index * (trunk + trunk_space) for index, net in enumerate(left_nets)}
    trunk_x.update({net: right + gap + index * (trunk + trunk_space) for index, net in enumerate(right_nets)})
    reach = {net: [] for net in nets}
    for r, line in enumerate(grid):
        y0 = r * pitch
        mim_low = y0 + enclose
        top_nets = {c: "VSS" if group is None else f"TOP{group + 1}" for c, group in enumerate(line)}
        bottom_nets = {c: "VSS" if group is None else f"BOT{group + 1}" for c, group in enumerate(line)}
        top_y = {net: k.snap(mim_low + side - top_width / 2 - i * top_pitch)
                 for i, net in enumerate(dict.fromkeys(top_nets.values()))}
        bottom_y = {net: k.snap(y0 + BOTTOM_TRACK / 2 + i * bottom_pitch)
                    for i, net in enumerate(dict.fromkeys(bottom_nets.values()))}
        for c in range(len(line)):
            x0 = c * pitch
            mim_x = x0 + enclose
            cell.rect("metal5", x0, y0, x0 + plate, y0 + plate)
            cell.rect("mim", mim_x, mim_low, mim_x + side, mim_low + side)
            _cut_row(cell, k, "vmim", cut, cut_space, mim_x + inset, mim_x + side - inset, top_y[top_nets[c]])
            _cut_row(cell, k, "via4", via, via_space, x0 + via_end, x0 + plate - via_end, bottom_y[bottom_nets[c]])

        # each track from its trunk to the furthest unit that it serves
        for net, y in top_y.items():
            end = max(c for c, other in top_nets.items() if other == net) * pitch + enclose + side
            cell.rect("topmetal1", trunk_x[net], y - top_width / 2, end, y + top_width / 2)
            cell.cut("topvia1", trunk_x[net] + (trunk - top_via) / 2, y - top_via / 2, top_via)
            reach[net].append(y - top_width / 2)
        for net, y in bottom_y.items():
            columns = [c for c, other in bottom_nets.items() if other == net]
            if net in right_nets:
                low, high = min(columns) * pitch, trunk_x[net] + trunk
            else:
                low, high = trunk_x[net], max(columns) * pitch + plate
            cell.rect("metal4", low, y - BOTTOM_TRACK / 2, high, y + BOTTOM_TRACK / 2)
            _cut_row(cell, k, "via4", via, via_space, trunk_x[net] + via_end, trunk_x[net] + trunk - via_end, y)
            reach[net].append(y - BOTTOM_TRACK / 2)

    # trunks and pins above the array
    top_edge = len(grid) * pitch - gap
    for net, x in trunk_x.items():
        cell.rect("metal5", x, min(reach[net]) - 0.1, x + trunk, top_edge + 2.0)
        cell.pin(net, "metal5", (x, top_edge + 1.0, x + trunk, top_edge + 2.0))

    _finish(cell, "cap_cmim", k.device("cap_cmim")["model"], grid, counts, unit_ff, side, cmim_farads(k, side),
            lambda c, r: (c * pitch + enclose + side / 2, r * pitch + enclose + side / 2))
    return cell

import math
from dataclasses import dataclass, field

TRACK_WIDTH = 0.30
TRACK_SPACE = 0.30
# the most diffusion and body nets below a row of mos, pair or mirror
NETS_BELOW = 4
PAD_GAP = 0.30
TOP_STRIP_GAP = 0.30
# magic grows the tap contacts by 14.915 um in all for LU.2 and LU.3, so 0.1 um of the rule is kept in hand
LATCHUP_MARGIN = 0.1


@dataclass
class Geometry:
    """Where a drawn row put its parts, in the cell's um."""
    gates: list = field(default_factory=list)
    strips: list = field(default_factory=list)
    taps: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    diffusion: tuple = ()
    box: tuple = ()
    body_strap: list = field(default_factory=list)
    body_net: str = ""
    body_tap: str = ""


def _count(span, size, space):
    return max(1, int(math.floor((span + space) / (size + space) + 1e-9)))


def _floor(k, value):
    return round(math.floor(value / k.grid + 1e-6) * k.grid, 6)


def _column(k, span_low, span_high, size, space, count):
    """Lower edges of count cuts centred in the span, the first one on the grid."""
    used = count * size + (count - 1) * space
    start = _floor(k, span_low + (span_high - span_low - used) / 2)
    return [round(start + i * (size + space), 6) for i in range(count)]


def _pad_metal_end(k):
    """How far the first conductor above a contact runs past it: li, or metal1 where the kit has no li."""
    return k.rule("li_enclose_licon_end") if k.has("li") else k.rule("met1_enclose_mcon_end")


def _pad_gap(k):
    """From the diffusion's top edge to the gate contacts, clear of an implant edge that must enclose the gate."""
    if not k.has("implant_enclose_gate"):
        return PAD_GAP
    return max(PAD_GAP, k.ceil(k.rule("implant_enclose_gate") + 0.1))


def pitch(k, l):
    """Gate pitch of a row: contacted diffusion, or the gate pads and their metal, whichever is wider."""
    contact = k.rule("licon_size")
    gap = k.rule("licon_space_gate") + 0.025
    pad = contact + 2 * k.rule("poly_enclose_licon_end")
    pads = pad + k.rule("li_space") if k.has("li") else 2 * metal_half(k) + k.rule("met1_space")
    wanted = max(l + contact + 2 * gap, pad + k.rule("poly_space"), pads)
    strip = math.ceil(round((wanted - l) / 0.01, 6)) * 0.01
    return round(l + strip, 6)


@dataclass(frozen=True)
class Junctions:
    """One finger's drain and source diffusion, in um2 and um."""
    ad: float
    as_: float
    pd: float
    ps: float


def junctions(k, w, l, fingers):
    """Drain and source junctions of a row of fingers drawn as mos draws it (strips S, D, S, ...), per finger: the
    row's totals over its fingers, so that m = fingers gives the row back."""
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number of um, not {value!r}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    strip = round(pitch(k, l) - l, 6)
    drains, sources = (fingers + 1) // 2, fingers // 2 + 1

    # pd and ps include the gate edge, as magic extracts them and the kit's permod = 1 expects
    return Junctions(ad=round(drains * strip * w / fingers, 6), as_=round(sources * strip * w / fingers, 6),
                     pd=round(drains * 2 * (strip + w) / fingers, 6), ps=round(sources * 2 * (strip + w) / fingers, 6))


def _implant_margin(k):
    """How far an implant edge stays from the row's diffusion, or from its gates where a rule says so."""
    gate = k.rule("implant_enclose_gate") if k.has("implant_enclose_gate") else 0.0
    return max(k.rule("implant_enclose_diff"), gate)


def _tap_gap(k):
    return max(k.rule("diff_space"), 2 * _implant_margin(k)) + 0.03


def _tap_width(k):
    return k.rule("licon_size") + 2 * k.rule("tap_enclose_licon_end")


def _gates_top(k, w):
    """Top of the gate pads' li above a row of width w."""
    return w + _pad_gap(k) + k.rule("licon_size") + _pad_metal_end(k)


def latchup_reach(k):
    return k.rule("latchup_tap_distance") - LATCHUP_MARGIN


def _track_below(k, index):
    """Centre of the index-th met2 track below a row."""
    return -k.rule("poly_extend_gate") - TRACK_SPACE - TRACK_WIDTH / 2 - index * (TRACK_WIDTH + TRACK_SPACE)


def _via_end(k):
    return k.rule("via1_size") / 2 + k.rule("met1_enclose_via1_end")


def _strip_below(k, nets):
    """The tap strip below a row, (bottom, top). With li it lies right under the row, and li joins its contacts
    under the met1 that crosses it. Without li its contacts need a met1 bar, so it lies under the lowest track."""
    width = _tap_width(k)
    if k.has("li"):
        return (-_tap_gap(k) - width, -_tap_gap(k))
    centre = _floor(k, _track_below(k, nets - 1) - _via_end(k) - k.rule("met1_space") - metal_half(k))
    return (round(centre - width / 2, 6), round(centre + width / 2, 6))


def _bottom_reach(k, nets=NETS_BELOW):
    """Height of diffusion that the strip below a row keeps within reach of its contacts."""
    return latchup_reach(k) + _strip_below(k, nets)[1] - k.rule("tap_enclose_licon_end")


def _top_strip_low(k, w):
    return _gates_top(k, w) + TOP_STRIP_GAP


def widest(k, nets=NETS_BELOW):
    """The widest finger whose diffusion the tap strips below and above the row still keep within reach. Without li
    no strip can lie above the row, where met1 runs up from the gates, so the strip below must reach it all."""
    if not k.has("li"):
        return _floor(k, _bottom_reach(k, nets))
    over = _top_strip_low(k, 0.0) + k.rule("tap_enclose_licon_end") - latchup_reach(k)
    return _floor(k, _bottom_reach(k, nets) - over)


def contact_stack(cell, k, x, y0, y1, bottom):
    """Contacts on a diffusion or tap strip, with li and met1 over them (met1 alone on a kit without li); returns
    the met1 box."""
    contact, space = k.rule("licon_size"), k.rule("licon_space")
    enclosure = k.rule("tap_enclose_licon_end") if bottom == "tap" else k.rule("diff_enclose_licon_end")
    count = _count(y1 - y0 - 2 * enclosure, contact, space)
    ys = _column(k, y0, y1, contact, space, count)
    for y in ys:
        cell.cut("licon", x - contact / 2, y, contact)
    half = metal_half(k)
    if not k.has("li"):
        return (x - half, ys[0] - k.rule("met1_enclose_mcon_end"), x + half, ys[-1] + contact + k.rule("met1_enclose_mcon_end"))
    li_low, li_high = ys[0] - k.rule("li_enclose_licon_end"), ys[-1] + contact + k.rule("li_enclose_licon_end")
    li_half = k.ceil(max(k.rule("li_width"), k.rule("li_area") / (li_high - li_low) + 0.01) / 2 + 0.01)
    cell.rect("li", x - li_half, li_low, x + li_half, li_high)
    mcon, mspace = k.rule("mcon_size"), k.rule("mcon_space")
    mys = _column(k, li_low, li_high, mcon, mspace, _count(li_high - li_low, mcon, mspace))
    for y in mys:
        cell.cut("mcon", x - mcon / 2, y, mcon)
    return (x - half, mys[0] - k.rule("met1_enclose_mcon_end"), x + half, mys[-1] + mcon + k.rule("met1_enclose_mcon_end"))


def tap_strip(cell, k, left, right, y):
    """Contacts along a horizontal tap strip centred on y, between two tap columns at x = left and right, with a
    bar that joins the columns' li, or their met1 on a kit without li."""
    contact, space = k.rule("licon_size"), k.rule("licon_space")
    low, high = left + contact / 2 + space, right - contact / 2 - space
    if high - low >= contact:
        for x in _column(k, low, high, contact, space, _count(high - low, contact, space)):
            cell.cut("licon", x, y - contact / 2, contact)
    if k.has("li"):
        half = contact / 2 + k.rule("li_enclose_licon_end")
        cell.rect("li", left, y - half, right, y + half)
    else:
        half = metal_half(k)
        cell.rect("met1", left, y - half, right, y + half)


def metal_half(k):
    return k.snap(max(k.rule("mcon_size") / 2 + k.rule("met1_enclose_mcon_end"),
                      k.rule("via1_size") / 2 + k.rule("met1_enclose_via1"))) + 0.005


def via1(cell, k, x, y):
    size = k.rule("via1_size")
    cell.cut("via1", x - size / 2, y - size / 2, size)


def _frame(cell, k, device, length, w, nets):
    """Body taps around a row: a column at each end and a strip below, and a strip above where the finger is too
    wide for the lower strip alone to keep every point of the diffusion within the latch-up distance."""
    gap, width = _tap_gap(k), _tap_width(k)
    enclose = k.rule("implant_enclose_diff")
    middle = gap / 2
    reach = _implant_margin(k)
    bottom = _strip_below(k, nets)
    top = None
    if w > _bottom_reach(k, nets) and not k.has("li"):
        raise ValueError(f"a finger {w} um wide is beyond the reach of the strip below {nets} tracks "
                         f"({widest(k, nets)} um at most)")
    if w > _bottom_reach(k, nets):
        low = _top_strip_low(k, w)
        top = (low, low + width)
        if top[0] + k.rule("tap_enclose_licon_end") - latchup_reach(k) > _bottom_reach(k, nets) + 1e-9:
            raise ValueError(f"a finger {w} um wide is beyond the reach of the row's taps ({widest(k, nets)} um at most)")
    column_top = top[1] if top else w
    left = (-gap - width, bottom[0], -gap, column_top)
    right = (length + gap, bottom[0], length + gap + width, column_top)
    strips = [(left[0], bottom[0], right[2], bottom[1])] + ([(left[0], top[0], right[2], top[1])] if top else [])
    for box in [left, right] + strips:
        cell.rect("tap", *box)

    # implants abut the row's own at half the gap
    implant = device["tap_implant"]
    if device["implant"]:
        cell.rect(device["implant"], -middle, -middle, length + middle, w + reach)
    if implant:
        cell.rect(implant, left[0] - enclose, bottom[0] - enclose, -middle, column_top + enclose)
        cell.rect(implant, length + middle, bottom[0] - enclose, right[2] + enclose, column_top + enclose)
        cell.rect(implant, -middle, bottom[0] - enclose, length + middle, -middle)
        if top:
            cell.rect(implant, -middle, top[0] - enclose, length + middle, top[1] + enclose)
    if device["well"]:
        well = k.rule("nwell_enclose_ntap")
        well_top = max(column_top + well, w + k.rule("nwell_enclose_pdiff"))
        cell.rect(device["well"], left[0] - well, bottom[0] - well, right[2] + well, well_top)
    return left, right, strips


def draw(cell, k, kind, w, l, diffusion, gates, body):
    """One row of fingers: diffusion[i] and diffusion[i + 1] are the ends of finger i, whose gate net is gates[i].
    Body taps close both ends and run along the row below it (and above it for wide fingers). Gate nets run on met2
    tracks above the row, diffusion and body nets below it, and a net that is on both sides is joined at the right
    end by a met1 jumper."""
    device = k.device(kind)
    if len(diffusion) != len(gates) + 1 or not gates:
        raise ValueError("a row needs one more diffusion net than gates, and at least one gate")
    geometry = Geometry()
    row_pitch = pitch(k, l)
    strip = round(row_pitch - l, 6)
    contact = k.rule("licon_size")
    length = round(len(gates) * l + len(diffusion) * strip, 6)
    geometry.diffusion = (0.0, 0.0, length, w)
    cell.rect("diff", 0, 0, length, w)
    nets_below = len(dict.fromkeys(list(diffusion) + [body]))
    left_tap, right_tap, strips = _frame(cell, k, device, length, w, nets_below)
    geometry.taps = [left_tap, right_tap] + strips

    # fingers, each pad contact on the grid even where l is an odd number of grid steps
    pad_low = w + _pad_gap(k)
    poly_end = -k.rule("poly_extend_gate")
    pad_half = contact / 2 + k.rule("poly_enclose_licon_end")
    enclose_poly = k.rule("poly_enclose_licon")
    metal_gate = []
    for index, net in enumerate(gates):
        x0 = round((index + 1) * strip + index * l, 6)
        centre = round(x0 + _floor(k, (l - contact) / 2) + contact / 2, 6)
        cell.rect("poly", x0, poly_end, x0 + l, pad_low - enclose_poly)
        cell.rect("poly", centre - pad_half, pad_low - enclose_poly, centre + pad_half, pad_low + contact + enclose_poly)
        cell.cut("licon", centre - contact / 2, pad_low, contact)
        if k.has("li"):
            li = contact / 2 + k.rule("li_enclose_licon_end")
            cell.rect("li", centre - li, pad_low - k.rule("li_enclose_licon_end"), centre + li, pad_low + contact + li - contact / 2)
            cell.cut("mcon", centre - contact / 2, pad_low, contact)
        metal_gate.append((centre, pad_low - k.rule("met1_enclose_mcon_end"), net))
        geometry.gates.append((x0, x0 + l, net))
    if k.has("npc"):
        npc = k.rule("npc_enclose_poly_licon")
        first, last = metal_gate[0][0], metal_gate[-1][0]
        cell.rect("npc", first - contact / 2 - npc, pad_low - npc, last + contact / 2 + npc, pad_low + contact + npc)

    # diffusion strips and taps, with their met1
    metal_diffusion = []
    for index, net in enumerate(diffusion):
        centre = round(index * (strip + l) + strip / 2, 6)
        box = contact_stack(cell, k, centre, 0.0, w, "diff")
        metal_diffusion.append((centre, box, net))
        geometry.strips.append((centre, net))
    columns = []
    for tap in (left_tap, right_tap):
        centre = round((tap[0] + tap[2]) / 2, 6)
        box = contact_stack(cell, k, centre, tap[1], tap[3], "tap")
        metal_diffusion.append((centre, box, body))
        columns.append(centre)
    for box in strips:
        tap_strip(cell, k, columns[0], columns[1], round((box[1] + box[3]) / 2, 6))

    # tracks
    half = metal_half(k)
    pitch_track = TRACK_WIDTH + TRACK_SPACE
    below = list(dict.fromkeys(net for _, _, net in metal_diffusion))
    above = list(dict.fromkeys(net for _, _, net in metal_gate))
    both = [net for net in above if net in below]
    top_of_gates = _gates_top(k, w)
    y_below = {net: _track_below(k, i) for i, net in enumerate(below)}
    y_above = {net: top_of_gates + TRACK_SPACE + TRACK_WIDTH / 2 + i * pitch_track for i, net in enumerate(above)}
    x_left = left_tap[0] - half
    jumper_x = [right_tap[2] + TRACK_SPACE + half + i * pitch_track for i in range(len(both))]
    via_end = _via_end(k)
    x_right = jumper_x[-1] + via_end if jumper_x else right_tap[2] + half
    bottom = min(min(y_below.values()) - via_end, left_tap[1])
    for centre, box, net in metal_diffusion:
        low = bottom if net == body else y_below[net] - via_end
        cell.rect("met1", box[0], low, box[2], box[3])
        via1(cell, k, centre, y_below[net])
    for centre, low, net in metal_gate:
        cell.rect("met1", centre - half, low, centre + half, y_above[net] + via_end)
        via1(cell, k, centre, y_above[net])
    for x, net in zip(jumper_x, both):
        cell.rect("met1", x - half, y_below[net] - via_end, x + half, y_above[net] + via_end)
        via1(cell, k, x, y_below[net])
        via1(cell, k, x, y_above[net])
    for net, y in list(y_below.items()) + list(y_above.items()):
        box = cell.rect("met2", x_left, y - TRACK_WIDTH / 2, x_right, y + TRACK_WIDTH / 2)
        geometry.tracks.setdefault(net, []).append(box)
    geometry.box = cell.bbox()
    geometry.body_strap = [(centre - half, centre + half, bottom) for centre in columns]
    geometry.body_net, geometry.body_tap = body, device["body"]
    return geometry

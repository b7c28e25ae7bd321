import math
from dataclasses import dataclass, field

TRACK_WIDTH = 0.30
TRACK_SPACE = 0.30


@dataclass
class Geometry:
    """Where a drawn row put its parts, in the cell's um."""
    gates: list = field(default_factory=list)
    strips: list = field(default_factory=list)
    taps: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    diffusion: tuple = ()
    box: tuple = ()


def _count(span, size, space):
    return max(1, int(math.floor((span + space) / (size + space) + 1e-9)))


def _column(span_low, span_high, size, space, count):
    used = count * size + (count - 1) * space
    start = (span_low + span_high - used) / 2
    return [start + i * (size + space) for i in range(count)]


def pitch(k, l):
    """Gate pitch of a row: contacted diffusion, or the gate pads, whichever is wider."""
    contact = k.rule("licon_size")
    gap = k.rule("licon_space_gate") + 0.025
    pad = contact + 2 * k.rule("poly_enclose_licon_end")
    wanted = max(l + contact + 2 * gap, pad + k.rule("poly_space"), pad + k.rule("li_space"))
    strip = math.ceil(round((wanted - l) / 0.01, 6)) * 0.01
    return round(l + strip, 6)


def contact_stack(cell, k, x, y0, y1, bottom):
    """Contacts on a diffusion or tap strip, with li and met1 over them; returns the met1 box."""
    contact, space = k.rule("licon_size"), k.rule("licon_space")
    enclosure = k.rule("tap_enclose_licon_end") if bottom == "tap" else k.rule("diff_enclose_licon_end")
    count = _count(y1 - y0 - 2 * enclosure, contact, space)
    ys = _column(y0, y1, contact, space, count)
    for y in ys:
        cell.rect("licon", x - contact / 2, y, x + contact / 2, y + contact)
    li_low, li_high = ys[0] - k.rule("li_enclose_licon_end"), ys[-1] + contact + k.rule("li_enclose_licon_end")
    li_half = max(k.rule("li_width"), k.rule("li_area") / (li_high - li_low) + 0.01) / 2 + 0.01
    cell.rect("li", x - li_half, li_low, x + li_half, li_high)
    mcon, mspace = k.rule("mcon_size"), k.rule("mcon_space")
    mys = _column(li_low, li_high, mcon, mspace, _count(li_high - li_low, mcon, mspace))
    for y in mys:
        cell.rect("mcon", x - mcon / 2, y, x + mcon / 2, y + mcon)
    half = metal_half(k)
    return (x - half, mys[0] - k.rule("met1_enclose_mcon_end"), x + half, mys[-1] + mcon + k.rule("met1_enclose_mcon_end"))


def metal_half(k):
    return k.snap(max(k.rule("mcon_size") / 2 + k.rule("met1_enclose_mcon_end"),
                      k.rule("via1_size") / 2 + k.rule("met1_enclose_via1"))) + 0.005


def via1(cell, k, x, y):
    size = k.rule("via1_size")
    cell.rect("via1", x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def draw(cell, k, kind, w, l, diffusion, gates, body):
    """One row of fingers: diffusion[i] and diffusion[i + 1] are the ends of finger i, whose gate net is gates[i].
    Body taps close both ends. Gate nets run on met2 tracks above the row, diffusion and body nets below it,
    and a net that is on both sides is joined at the right end by a met1 jumper."""
    device = k.device(kind)
    if len(diffusion) != len(gates) + 1 or not gates:
        raise ValueError("a row needs one more diffusion net than gates, and at least one gate")
    geometry = Geometry()
    row_pitch = pitch(k, l)
    strip = round(row_pitch - l, 6)
    contact = k.rule("licon_size")
    length = len(gates) * l + len(diffusion) * strip
    geometry.diffusion = (0.0, 0.0, length, w)
    cell.rect("diff", 0, 0, length, w)

    # implants and well
    tap_gap = max(k.rule("diff_space"), 2 * k.rule("implant_enclose_diff")) + 0.03
    tap_width = contact + 2 * k.rule("tap_enclose_licon_end")
    enclose = k.rule("implant_enclose_diff")
    left_tap = (-tap_gap - tap_width, 0.0, -tap_gap, w)
    right_tap = (length + tap_gap, 0.0, length + tap_gap + tap_width, w)
    middle = tap_gap / 2
    low, high = -enclose, w + enclose
    cell.rect(device["implant"], -middle, low, length + middle, high)
    cell.rect(device["tap_implant"], left_tap[0] - enclose, low, -middle, high)
    cell.rect(device["tap_implant"], length + middle, low, right_tap[2] + enclose, high)
    if device["well"]:
        well = k.rule("nwell_enclose_pdiff")
        extra = max(0.0, (k.rule("nwell_width") - (w + 2 * well)) / 2)
        cell.rect(device["well"], left_tap[0] - well, -well - extra, right_tap[2] + well, w + well + extra)
    for tap in (left_tap, right_tap):
        cell.rect("tap", *tap)
        geometry.taps.append(tap)

    # fingers
    pad_low = w + 0.30
    poly_end = -k.rule("poly_extend_gate")
    pad_half = contact / 2 + k.rule("poly_enclose_licon_end")
    enclose_poly = k.rule("poly_enclose_licon")
    metal_gate = []
    for index, net in enumerate(gates):
        x0 = (index + 1) * strip + index * l
        centre = x0 + l / 2
        cell.rect("poly", x0, poly_end, x0 + l, pad_low - enclose_poly)
        cell.rect("poly", centre - pad_half, pad_low - enclose_poly, centre + pad_half, pad_low + contact + enclose_poly)
        cell.rect("licon", centre - contact / 2, pad_low, centre + contact / 2, pad_low + contact)
        li = contact / 2 + k.rule("li_enclose_licon_end")
        cell.rect("li", centre - li, pad_low - k.rule("li_enclose_licon_end"), centre + li, pad_low + contact + li - contact / 2)
        cell.rect("mcon", centre - contact / 2, pad_low, centre + contact / 2, pad_low + contact)
        metal_gate.append((centre, pad_low - k.rule("met1_enclose_mcon_end"), net))
        geometry.gates.append((x0, x0 + l, net))
    npc = k.rule("npc_enclose_poly_licon")
    first, last = geometry.gates[0], geometry.gates[-1]
    cell.rect("npc", (first[0] + first[1]) / 2 - contact / 2 - npc, pad_low - npc,
              (last[0] + last[1]) / 2 + contact / 2 + npc, pad_low + contact + npc)

    # diffusion strips and taps, with their met1
    metal_diffusion = []
    for index, net in enumerate(diffusion):
        centre = index * (strip + l) + strip / 2
        box = contact_stack(cell, k, centre, 0.0, w, "diff")
        metal_diffusion.append((centre, box, net))
        geometry.strips.append((centre, net))
    for tap in (left_tap, right_tap):
        centre = (tap[0] + tap[2]) / 2
        box = contact_stack(cell, k, centre, tap[1], tap[3], "tap")
        metal_diffusion.append((centre, box, body))

    # tracks
    half = metal_half(k)
    pitch_track = TRACK_WIDTH + TRACK_SPACE
    below = list(dict.fromkeys(net for _, _, net in metal_diffusion))
    above = list(dict.fromkeys(net for _, _, net in metal_gate))
    both = [net for net in above if net in below]
    top_of_gates = pad_low + contact + k.rule("li_enclose_licon_end")
    y_below = {net: poly_end - TRACK_SPACE - TRACK_WIDTH / 2 - i * pitch_track for i, net in enumerate(below)}
    y_above = {net: top_of_gates + TRACK_SPACE + TRACK_WIDTH / 2 + i * pitch_track for i, net in enumerate(above)}
    x_left = left_tap[0] - half
    jumper_x = [right_tap[2] + TRACK_SPACE + half + i * pitch_track for i in range(len(both))]
    via_end = k.rule("via1_size") / 2 + k.rule("met1_enclose_via1_end")
    x_right = jumper_x[-1] + via_end if jumper_x else right_tap[2] + half
    bottom = min(y_below.values()) - via_end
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
    geometry.body_strap = [((tap[0] + tap[2]) / 2 - half, (tap[0] + tap[2]) / 2 + half, bottom) for tap in (left_tap, right_tap)]
    return geometry

import math

from coqline import prim
from coqline.layout import Cell, Device
from coqline.prim import row
from coqline.sizing import passives

AIM_PCT = 0.1
PROMISE_PCT = 1.0
LARGEST_SIDE = 1000.0
# the least space that prim.guard_ring takes
RING_SPACE = 0.5


LINES = {}


def _kind(k):
    """The kit's high-sheet poly resistor: rhigh on ihp-sg13g2, res_xhigh_po on sky130A."""
    return "rhigh" if "rhigh" in k.devices else "res_xhigh_po"


def _line(k, w):
    """Ohms of one segment of width w as heads + per_um x l, at tt and 27 C from the kit's model, whose value at
    zero bias is linear in l."""
    if (k.name, w) not in LINES:
        if _kind(k) == "rhigh":
            device = k.device("rhigh")
            LINES[k.name, w] = (2 * device["head"] / w, device["sheet"] / (w + device["width_offset"]))
        else:
            models = passives.read(k, "tt")
            short, long = models.resistance(w, 1.0), models.resistance(w, 2.0)
            LINES[k.name, w] = (2 * short - long, long - short)
    return LINES[k.name, w]


def segment_ohms(k, w, l):
    """Typical ohms of one segment of width w and length l (um), as ngspice reads it at 27 C."""
    heads, per_um = _line(k, w)
    return heads + per_um * l


def shortest(k, w):
    """The shortest segment at width w (um): one square, and never below the kit's l_min."""
    if _kind(k) == "rhigh":
        return k.ceil(max(w, k.device("rhigh")["l_min"], k.rule("rhigh_length")))

    # magic reads the body as the marker less the contact surround at each end, and checks that against the width rule
    read = k.rule("poly_resistor_width") + 2 * k.rule("poly_enclose_licon_end")
    return k.ceil(max(w, k.device("res_xhigh_po")["l_min"], read))


def _check(k, device, ohms, w):
    for label, value in (("ohms", ohms), ("w", w)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise prim.RequestError(f"{label} must be a positive number, not {value!r}")
    if w < device["w_min"] - 1e-9:
        raise prim.RequestError(f"w = {w} um is below the kit's minimum of {device['w_min']} um for {device['model']}")
    if "widths" not in device:
        if abs(k.snap(w) - w) > 1e-9:
            raise prim.RequestError(f"w = {w} um is off the {k.grid} um grid")
    elif not any(abs(w - width) < 1e-9 for width in device["widths"]):
        offered = ", ".join(f"{width:g}" for width in device["widths"])
        raise prim.RequestError(f"{device['model']} comes in widths of {offered} um only, not {w}")
    least = segment_ohms(k, w, shortest(k, w))
    if ohms < least:
        raise prim.RequestError(f"{ohms:g} ohms is less than one square of {device['model']} at w = {w:g} um, "
                                f"whose shortest segment (l = {shortest(k, w):g} um) with its heads is {least:.6g} ohms")


def _head(k):
    """Poly beyond each end of a body, up to and around its contacts."""
    if _kind(k) == "rhigh":
        return k.rule("salblock_space_cont") + k.rule("cont_size") + k.rule("gatpoly_enclose_cont")
    return k.rule("poly_resistor_contact_length") + k.rule("poly_enclose_licon_end")


def _space(k):
    return k.rule("rhigh_space" if _kind(k) == "rhigh" else "poly_resistor_space")


def plan(k, ohms, w):
    """(segments, l) whose typical value is within AIM_PCT of the request in the squarest layout, or else the
    nearest one, which must still be within PROMISE_PCT."""
    device = k.device(_kind(k))
    _check(k, device, ohms, w)
    least = shortest(k, w)
    space = _space(k)
    pitch = w + space
    heads, per_um = _line(k, w)
    plans = []
    count = 1
    while count * pitch - space <= LARGEST_SIDE:
        wanted = (ohms / count - heads) / per_um
        if wanted < least - k.grid / 2:
            break
        l = max(k.snap(wanted), least)
        error = 100 * (count * segment_ohms(k, w, l) - ohms) / ohms
        side = max(count * pitch - space, l + 2 * _head(k))
        if side <= LARGEST_SIDE:
            plans.append((abs(error), side, count, l))
        count += 1
    if not plans:
        raise prim.RequestError(f"{ohms:g} ohms at w = {w:g} um needs a cell over {LARGEST_SIDE:g} um across")
    close = [entry for entry in plans if entry[0] <= AIM_PCT]
    best = min(close, key=lambda entry: entry[1:3]) if close else min(plans)
    if best[0] > PROMISE_PCT:
        raise prim.RequestError(f"no segment length on the {k.grid} um grid comes within {PROMISE_PCT} % of "
                                f"{ohms:g} ohms at w = {w:g} um")
    return best[2], best[3]


def _terminal(cell, k, x0, w, y0):
    """Slot contacts across one head of a segment, from y0 up, with li and met1 over them; returns the met1 box."""
    size, length = k.rule("poly_resistor_contact_width"), k.rule("poly_resistor_contact_length")
    edge = k.rule("poly_enclose_licon_end")
    gap = k.rule("poly_resistor_contact_space")
    columns = row._column(k, x0, x0 + w, size, gap, row._count(w - 2 * edge, size, gap))
    for x in columns:
        cell.rect("licon", x, y0, x + size, y0 + length)
    margin = k.rule("li_enclose_licon_end")
    li = cell.rect("li", columns[0] - margin, y0 - margin, columns[-1] + size + margin, y0 + length + margin)
    mcon, mspace = k.rule("mcon_size"), k.rule("mcon_space")
    xs = row._column(k, li[0], li[2], mcon, mspace, row._count(li[2] - li[0], mcon, mspace))
    ys = row._column(k, li[1], li[3], mcon, mspace, row._count(li[3] - li[1], mcon, mspace))
    for x in xs:
        for y in ys:
            cell.cut("mcon", x, y, mcon)
    enclose = k.rule("met1_enclose_mcon_end")
    return cell.rect("met1", xs[0] - enclose, ys[0] - enclose, xs[-1] + mcon + enclose, ys[-1] + mcon + enclose)


def _pin(cell, k, name, box):
    """Via1 down the middle of a head's met1, or along it where the head is too short for a column, and a met2 pad
    over them, pinned."""
    size, space = k.rule("via1_size"), k.rule("via1_space")
    end = max(k.rule("met1_enclose_via1_end"), k.rule("met2_enclose_via1_end"))
    side = max(k.rule("met1_enclose_via1"), k.rule("met2_enclose_via1"))
    half = max(size / 2 + side, k.rule("met2_width") / 2)
    if box[3] - box[1] >= size + 2 * end - 1e-9:
        middle = k.snap((box[0] + box[2]) / 2)
        ys = row._column(k, box[1] + end, box[3] - end, size, space, row._count(box[3] - box[1] - 2 * end, size, space))
        for y in ys:
            cell.cut("via1", middle - size / 2, y, size)
        run = (ys[0] - end, ys[-1] + size + end)
        half = max(half, k.ceil(k.rule("met2_area") / (run[1] - run[0]) / 2))
        pad = cell.rect("met2", middle - half, run[0], middle + half, run[1])
    else:
        middle = k.snap((box[1] + box[3]) / 2)
        xs = row._column(k, box[0] + end, box[2] - end, size, space, row._count(box[2] - box[0] - 2 * end, size, space))
        for x in xs:
            cell.cut("via1", x, middle - size / 2, size)
        run = (xs[0] - end, xs[-1] + size + end)
        half = max(half, k.ceil(k.rule("met2_area") / (run[1] - run[0]) / 2))
        pad = cell.rect("met2", run[0], middle - half, run[1], middle + half)
    cell.pin(name, "met2", pad)


def _grown(k, box, margin, least=0.0):
    """A box grown by margin on every side, and then evenly to at least least across."""
    x0, y0, x1, y1 = box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin
    extra_x = k.ceil(max(least - (x1 - x0), 0.0) / 2)
    extra_y = k.ceil(max(least - (y1 - y0), 0.0) / 2)
    return x0 - extra_x, y0 - extra_y, x1 + extra_x, y1 + extra_y


def _join(cell, k, pads, count):
    """met1 bridges between the segments' heads, alternating between the top and bottom ends, and the pins P and N."""
    for index in range(count - 1):
        end = "high" if index % 2 == 0 else "low"
        left, right = pads[index, end], pads[index + 1, end]
        cell.rect("met1", left[0], min(left[1], right[1]), right[2], max(left[3], right[3]))
    _pin(cell, k, "P", pads[0, "low"])
    _pin(cell, k, "N", pads[count - 1, "high" if count % 2 else "low"])


def _serpentine(k, device, w, l, count):
    """Segments side by side, each a contacted res_xhigh_po, joined end to end by met1 bridges: ports P N."""
    cell = Cell(k, prim._name("res_xhigh", f"w{w:g}", f"l{l:g}", f"x{count}"), ports=["P", "N"])
    head = _head(k)
    length = k.rule("poly_resistor_contact_length")
    pitch = round(w + k.rule("poly_resistor_space"), 6)
    pads = {}
    for index in range(count):
        x0 = round(index * pitch, 6)
        cell.rect("poly", x0, -head, x0 + w, l + head)
        cell.rect("polyres", x0, 0.0, x0 + w, l)
        pads[index, "low"] = _terminal(cell, k, x0, w, -length)
        pads[index, "high"] = _terminal(cell, k, x0, w, l)

    _join(cell, k, pads, count)

    body = (0.0, -head, round((count - 1) * pitch + w, 6), l + head)
    cell.rect("npc", *_grown(k, body, k.rule("npc_enclose_poly_licon")))
    marker = _grown(k, body, k.rule("urpm_enclose_poly"), k.rule("urpm_width"))
    cell.rect(device["marker"], *marker)
    cell.rect(device["implant"], *marker)
    cell.record.update(groups=[{"name": "res", "box": body, "tap": device["body"]}])
    return cell


def _contacts(cell, k, x0, w, y0):
    """A row of contacts across one head of a rhigh segment, from y0 up, with a metal1 pad over them; returns the pad."""
    size, gap = k.rule("cont_size"), k.rule("cont_space")
    edge = k.rule("gatpoly_enclose_cont")
    for x in row._column(k, x0 + edge, x0 + w - edge, size, gap, row._count(w - 2 * edge, size, gap)):
        cell.cut("cont", x, y0, size)

    # the pad runs the poly's width less the contact enclosure, which keeps M1.d at a single contact
    end = k.rule("metal1_enclose_cont_end")
    return cell.rect("metal1", x0 + edge - end, y0 - end, x0 + w - edge + end, y0 + size + end)


def _rhigh_serpentine(k, device, w, l, count):
    """Segments side by side, each a gatpoly rhigh with contacted heads, joined end to end by metal1 bridges: ports
    P N. The polyres marker covers each body exactly, so LVS reads every segment as its own device of length l."""
    cell = Cell(k, prim._name("rhigh", f"w{w:g}", f"l{l:g}", f"x{count}"), ports=["P", "N"])
    head = _head(k)
    gap = k.rule("salblock_space_cont")
    pitch = round(w + _space(k), 6)
    pads = {}
    for index in range(count):
        x0 = round(index * pitch, 6)
        cell.rect("gatpoly", x0, -head, x0 + w, l + head)
        cell.rect(device["marker"], x0, 0.0, x0 + w, l)
        pads[index, "low"] = _contacts(cell, k, x0, w, -gap - k.rule("cont_size"))
        pads[index, "high"] = _contacts(cell, k, x0, w, l + gap)
    _join(cell, k, pads, count)

    # the salblock spans the bodies exactly, so every contact sits at Rhi.d from it; psd and nsd must be identical
    right = round((count - 1) * pitch + w, 6)
    body = (0.0, -head, right, l + head)
    extend = k.rule("salblock_extend_gatpoly")
    cell.rect("salblock", -extend, 0.0, right + extend, l)
    implant = _grown(k, body, max(k.rule("implant_enclose_rhigh"), k.rule("extblock_enclose_rhigh")))
    for layer in device["implants"] + ["extblock"]:
        cell.rect(layer, *implant)
    cell.record.update(groups=[{"name": "res", "box": body, "tap": device["body"]}])
    return cell


def _label(ohms):
    """A value as it is written in a cell name: 1M, 50k, 1.1M, 750."""
    for suffix, scale in (("M", 1e6), ("k", 1e3)):
        if ohms >= scale:
            return f"{ohms / scale:.6g}{suffix}"
    return f"{ohms:.6g}"


def _net(k, cell, device, ohms, w, l, count):
    """Each segment as its own device from P through S1, S2 ... to N on the body net VSS, and the cell's record."""
    nets = ["P"] + [f"S{index}" for index in range(1, count)] + ["N"]
    cell.devices = [Device(f"R{index + 1}", device["model"], (nets[index], nets[index + 1], "VSS"), w, l, 1)
                    for index in range(count)]
    predicted = count * segment_ohms(k, w, l)
    cell.record.update(ohms=round(predicted, 3), requested=ohms, segments=count, w=w, l=l,
                       error_pct=round(100 * (predicted - ohms) / ohms, 4))


def res_serp(k, ohms=1e6, w=None, name=None):
    """Serpentine high-sheet poly resistor (res_xhigh_po on sky130A, rhigh on ihp-sg13g2) of the requested typical
    value inside a p tap ring: ports P N VSS. w defaults to the kit's narrowest. Each segment is netted as its own
    device, so the netlist is a string of them in series."""
    prim.drawn(k)
    device = k.device(_kind(k))
    if w is None:
        w = device["w_min"]
    count, l = plan(k, ohms, w)
    draw = _rhigh_serpentine if _kind(k) == "rhigh" else _serpentine
    inner = draw(k, device, w, l, count)

    # the resistor's implant reaches the inner cell's edge, so the ring's implant must keep its spacing from there;
    # rhigh's extblock reaches it too, and EXTB.c keeps psd as far from extblock as pSD.b keeps it from psd
    space = max(k.ceil(k.rule("implant_space") + k.rule("implant_enclose_diff")), RING_SPACE)
    cell = prim.guard_ring(k, around=inner, tap="p", net="VSS", space=space,
                           name=name or prim._name("res_serp", _label(ohms), f"w{w:g}"))
    _net(k, cell, device, ohms, w, l, count)
    return cell

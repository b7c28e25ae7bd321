import gdstk
import klayout.db as db
import numpy as np


def shapes(gds):
    """{(layer, datatype): [boxes]} and [(text, x, y, layer)] of the flattened top cell."""
    library = gdstk.read_gds(str(gds))
    (top,) = library.top_level()
    flat = top.copy(top.name + "_flat").flatten()
    labels = [(label.text, label.origin[0], label.origin[1], label.layer) for label in flat.labels]
    return boxes(flat.polygons), labels


def boxes(polygons):
    """{(layer, datatype): [boxes]} of gdstk polygons."""
    found = {}
    for polygon in polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
    return found


def _crossed(box, gates):
    """Whether a poly box runs right across a diffusion box from below to above."""
    return any(gate[0] < box[2] and gate[2] > box[0] and gate[1] < box[1] and gate[3] > box[3] for gate in gates)


def diffusion(found, k):
    """The device diffusion. Where taps share its layer (activ on ihp-sg13g2), it is the boxes gate poly crosses."""
    drawn = found.get(k.layer("diff"), [])
    if k.layer("diff") != k.layer("tap"):
        return drawn
    return [box for box in drawn if _crossed(box, found.get(k.layer("poly"), []))]


def taps(found, k):
    drawn = found.get(k.layer("tap"), [])
    if k.layer("diff") != k.layer("tap"):
        return drawn
    return [box for box in drawn if not _crossed(box, found.get(k.layer("poly"), []))]


def finger_nets(gds, k):
    """For each gate finger from left to right: the nets of the diffusion strips on its two sides, read from the
    via1 each strip drops onto a labelled met2 track."""
    found, labels = shapes(gds)
    (diff,) = diffusion(found, k)
    gates = sorted(box for box in found[k.layer("poly")] if box[1] < diff[1] and box[3] > diff[3])
    edges = [diff[0]] + [x for gate in gates for x in (gate[0], gate[2])] + [diff[2]]
    centres = [(edges[i] + edges[i + 1]) / 2 for i in range(0, len(edges), 2)]
    track = {round(y, 3): text for text, x, y, layer in labels if layer == k.label_layer("met2")[0]}

    def net(x):
        below = [box for box in found[k.layer("via1")] if abs((box[0] + box[2]) / 2 - x) < 1e-3 and box[3] < diff[1]]
        names = {track.get(round((box[1] + box[3]) / 2, 3)) for box in below} - {None}
        if len(names) != 1:
            raise AssertionError(f"strip at x={x:.3f} reaches labelled tracks {names}")
        return names.pop()

    strips = [net(x) for x in centres]
    return [(strips[i], strips[i + 1]) for i in range(len(gates))], gates, diff


def _region(drawn, merged=True):
    region = db.Region()
    for box in drawn:
        region.insert(db.Box(*(round(value * 1000) for value in box)))
    return region.merged() if merged else region


def implant(found, k, body):
    """Where a tap is of the body type ('p' or 'n'). A kit without nsdm dopes n+ wherever psd is not, so its n taps
    are those in the n-well and outside psd."""
    if body == "p":
        return _region(found.get(k.layer("psdm"), []))
    if k.has("nsdm"):
        return _region(found.get(k.layer("nsdm"), []))
    return _region(found.get(k.layer("nwell"), [])) - _region(found.get(k.layer("psdm"), []))


def farthest_from_taps(gds, k, body):
    """The largest distance (um) from any point of the device diffusion to the nearest contact on a tap of the body
    type ('p' or 'n'), sampled on a 0.05 um grid. The contacts count because Magic measures sky130's LU.2 from them,
    which is stricter than ihp-sg13g2's LU.b from the tap's edge."""
    found, _ = shapes(gds)
    region = _region(taps(found, k)) & implant(found, k, body)
    inside = _region(found.get(k.layer("licon"), []), merged=False).inside(region)
    corners = [(box.left, box.bottom, box.right, box.top) for box in map(db.Polygon.bbox, inside.each())]
    contacts = np.array(corners) / 1000
    if not len(contacts):
        raise AssertionError(f"{gds} has no contact on a {body} tap")
    worst = 0.0
    for x0, y0, x1, y1 in diffusion(found, k):
        xs, ys = np.meshgrid(np.append(np.arange(x0, x1, 0.05), x1), np.append(np.arange(y0, y1, 0.05), y1))
        points = np.column_stack([xs.ravel(), ys.ravel()])
        dx = np.maximum(np.maximum(contacts[:, 0] - points[:, :1], points[:, :1] - contacts[:, 2]), 0)
        dy = np.maximum(np.maximum(contacts[:, 1] - points[:, 1:], points[:, 1:] - contacts[:, 3]), 0)
        worst = max(worst, float(np.hypot(dx, dy).min(axis=1).max()))
    return worst

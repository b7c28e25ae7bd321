import gdstk
import numpy as np


def shapes(gds):
    """{(layer, datatype): [boxes]} and [(text, x, y, layer)] of the flattened top cell."""
    library = gdstk.read_gds(str(gds))
    (top,) = library.top_level()
    flat = top.copy(top.name + "_flat").flatten()
    found = {}
    for polygon in flat.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
    labels = [(label.text, label.origin[0], label.origin[1], label.layer) for label in flat.labels]
    return found, labels


def finger_nets(gds, k):
    """For each gate finger from left to right: the nets of the diffusion strips on its two sides, read from the
    via1 each strip drops onto a labelled met2 track."""
    found, labels = shapes(gds)
    (diff,) = found[k.layer("diff")]
    gates = sorted(box for box in found[k.layer("poly")] if box[1] < diff[1] and box[3] > diff[3])
    edges = [diff[0]] + [x for gate in gates for x in (gate[0], gate[2])] + [diff[2]]
    centres = [(edges[i] + edges[i + 1]) / 2 for i in range(0, len(edges), 2)]
    track = {round(y, 3): text for text, x, y, layer in labels if layer == k.labels["met2"][0]}

    def net(x):
        below = [box for box in found[k.layer("via1")] if abs((box[0] + box[2]) / 2 - x) < 1e-3 and box[3] < diff[1]]
        names = {track.get(round((box[1] + box[3]) / 2, 3)) for box in below} - {None}
        if len(names) != 1:
            raise AssertionError(f"strip at x={x:.3f} reaches labelled tracks {names}")
        return names.pop()

    strips = [net(x) for x in centres]
    return [(strips[i], strips[i + 1]) for i in range(len(gates))], gates, diff


def farthest_from_taps(gds, k, body):
    """The largest distance (um) from any point of the device diffusion to the nearest contact on a tap of the body
    type ('p' or 'n'), sampled on a 0.05 um grid; the contacts count because Magic measures LU.2 from them."""
    found, _ = shapes(gds)
    implant = found.get(k.layer("psdm" if body == "p" else "nsdm"), [])
    taps = found.get(k.layer("tap"), [])
    contacts = np.array([box for box in found.get(k.layer("licon"), [])
                         if any(_inside(box, tap) for tap in taps) and any(_inside(box, region) for region in implant)])
    if not len(contacts):
        raise AssertionError(f"{gds} has no contact on a {body} tap")
    worst = 0.0
    for x0, y0, x1, y1 in found[k.layer("diff")]:
        xs, ys = np.meshgrid(np.append(np.arange(x0, x1, 0.05), x1), np.append(np.arange(y0, y1, 0.05), y1))
        points = np.column_stack([xs.ravel(), ys.ravel()])
        dx = np.maximum(np.maximum(contacts[:, 0] - points[:, :1], points[:, :1] - contacts[:, 2]), 0)
        dy = np.maximum(np.maximum(contacts[:, 1] - points[:, 1:], points[:, 1:] - contacts[:, 3]), 0)
        worst = max(worst, float(np.hypot(dx, dy).min(axis=1).max()))
    return worst


def _inside(box, region):
    return box[0] >= region[0] - 1e-6 and box[1] >= region[1] - 1e-6 and box[2] <= region[2] + 1e-6 and box[3] <= region[3] + 1e-6

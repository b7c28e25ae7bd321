import json
import sys
from pathlib import Path

import klayout.db as db

import coqline
from coqline.prim import ring_implant


class CheckError(RuntimeError):
    pass


def _box(layout, box):
    return db.Box(*(int(round(value / layout.dbu)) for value in box))


def load(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"{gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"{gds} can't be read: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CheckError(f"{gds} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None or index < 0:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def check(gds, record):
    """Problems with the guard rings that the record says were drawn; an empty list passes."""
    layout, top = load(gds)
    rings = record.get("rings")
    if not isinstance(rings, list) or not rings:
        raise CheckError(f"the record of {record.get('cell', '?')} lists no ring to check")
    k = coqline.kit(record["kit"])
    problems = []
    groups = [group for group in record.get("record", {}).get("groups", [])]
    for ring in rings:
        try:
            outer, inner, tap = ring["outer"], ring["inner"], ring["tap"]
        except (KeyError, TypeError):
            raise CheckError(f"a ring of {record.get('cell', '?')} is garbled in its record: {ring!r}") from None
        band = db.Region(_box(layout, outer)) - db.Region(_box(layout, inner))
        own = ring_implant(k, tap)
        other = ring_implant(k, "n" if tap == "p" else "p")
        for layer in ("tap", "met1"):
            drawn = (region(layout, top, k.layer(layer)) & band).merged()
            if layer == "tap" and own and not (drawn - region(layout, top, k.layer(own))).is_empty():
                problems.append(f"{tap} ring around {ring['around']}: tap diffusion without its implant")
            if layer == "tap" and not own and other and not (drawn & region(layout, top, k.layer(other))).is_empty():
                problems.append(f"{tap} ring around {ring['around']}: tap diffusion under the {other} implant")
            loops = [polygon for polygon in drawn.each() if polygon.holes() > 0]
            if not loops:
                problems.append(f"{tap} ring around {ring['around']}: {layer} is not a closed loop")
                continue
            for group in groups:
                if group.get("tap") != tap:
                    continue
                device = db.Region(_box(layout, group["box"]))
                inside = any(db.Region(hole).covering(device).count() for hole in _holes(loops))
                if not inside:
                    problems.append(f"{tap} ring around {ring['around']}: {group['name']} is not inside the {layer} loop")
    return problems


def _holes(loops):
    for polygon in loops:
        for index in range(polygon.holes()):
            yield db.Polygon(list(polygon.each_point_hole(index)))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m coqline.check.rings CELL.gds [...]  (each beside its CELL.json)", file=sys.stderr)
        return 2
    failed = False
    for name in argv:
        gds = Path(name)
        try:
            record = json.loads(gds.with_suffix(".json").read_text())
            problems = check(gds, record)
        except (OSError, ValueError, CheckError, coqline.KitError) as error:
            print(f"FAIL {gds.stem}: {error}")
            failed = True
            continue
        for problem in problems:
            print(f"FAIL {gds.stem}: {problem}")
        failed |= bool(problems)
        if not problems:
            print(f"PASS {gds.stem}: {len(record['rings'])} ring(s) closed around their devices")
    return int(failed)


if __name__ == "__main__":
    sys.exit(main())

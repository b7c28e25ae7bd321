import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import gdstk
import jinja2

SUBCKT = jinja2.Template(
    """* {{ note }}
.subckt {{ name }} {{ ports | join(' ') }}
{% for device in devices -%}
X{{ device.name }} {{ device.nets | join(' ') }} {{ device.model }} W={{ '%g' % device.w }}{{ unit }} L={{ '%g' % device.l }}{{ unit }} m={{ device.m }}
{% endfor -%}
.ends {{ name }}
""",
    keep_trailing_newline=True,
)


class LayoutError(ValueError):
    pass


def writable(folder, names=()):
    """The folder as a Path, once nothing stands in the way of writing names into it: no part of its path may be a
    file, and no name in it a folder. Called before anything is written, so a refused write leaves nothing."""
    folder = Path(folder)
    for part in (folder, *folder.parents):
        if part.exists() and not part.is_dir():
            raise LayoutError(f"{folder} can't be written: {part} is a file, not a folder")
    for name in names:
        if (folder / name).is_dir():
            raise LayoutError(f"{folder / name} can't be written: it is a folder")
    return folder


@dataclass
class Pin:
    name: str
    layer: str
    box: tuple


@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    w: float
    l: float
    m: int


@dataclass
class Cell:
    kit: object
    name: str
    ports: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    record: dict = field(default_factory=dict)

    def __post_init__(self):
        self.gds = gdstk.Cell(self.name)
        self.placed = []

    def rect(self, layer, x0, y0, x1, y1):
        snap = self.kit.snap
        number, datatype = self.kit.layer(layer)
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if box[0] == box[2] or box[1] == box[3]:
            raise ValueError(f"{self.name}: empty {layer} rectangle at {box}")
        self.gds.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
        return box

    def cut(self, layer, x0, y0, size):
        """A square contact or via of exactly its size, its lower-left corner snapped to the grid."""
        x0, y0 = self.kit.snap(x0), self.kit.snap(y0)
        return self.rect(layer, x0, y0, x0 + size, y0 + size)

    def pin(self, name, layer, box):
        if name not in self.ports:
            raise ValueError(f"{self.name}: pin {name} is not a port ({' '.join(self.ports)})")
        self.pins.append(Pin(name, layer, tuple(box)))

    def place(self, other, x=0.0, y=0.0):
        if not isinstance(other, Cell):
            raise LayoutError(f"{self.name}: only a drawn cell can be placed, not {other!r}")
        self.gds.add(gdstk.Reference(other.gds, (self.kit.snap(x), self.kit.snap(y))))
        self.placed.append(other)

    def bbox(self):
        low, high = self.gds.bounding_box()
        return (round(low[0], 6), round(low[1], 6), round(high[0], 6), round(high[1], 6))

    def spice(self):
        note = f"{self.name} on {self.kit.name}, written by coqline from the request, not from the layout"
        return SUBCKT.render(note=note, name=self.name, ports=self.ports, devices=self.devices, unit=self.kit.unit)

    def top(self):
        """The cell with every pin drawn and labelled on metal, as a new gdstk cell."""
        top = self.gds.copy(self.name)
        for pin in self.pins:
            x0, y0, x1, y1 = pin.box
            number, datatype = self.kit.pin_layer(pin.layer)
            top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
            number, datatype = self.kit.label_layer(pin.layer)
            top.add(gdstk.Label(pin.name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=datatype))
        return top

    def describe(self):
        """The record that checks read: ports, pins, devices, the device groups and the rings drawn."""
        return {"cell": self.name, "kit": self.kit.name, "ports": self.ports, "pins": [asdict(pin) for pin in self.pins],
                "devices": [asdict(device) for device in self.devices], "rings": self.rings, "record": self.record}

    def outputs(self):
        return [f"{self.name}.{kind}" for kind in ("gds", "spice", "json")]

    def write(self, folder):
        folder = writable(folder, self.outputs())
        missing = [port for port in self.ports if port not in {pin.name for pin in self.pins}]
        if missing:
            raise LayoutError(f"{self.name}: ports without a pin: {' '.join(missing)}")
        top = self.top()
        cells = unique_cells(top, self)
        folder.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(*cells)
        library.write_gds(folder / f"{self.name}.gds")
        (folder / f"{self.name}.spice").write_text(self.spice())
        (folder / f"{self.name}.json").write_text(json.dumps(self.describe(), indent=1) + "\n")
        return folder / f"{self.name}.gds", folder / f"{self.name}.spice"


def _shapes(gds):
    """Everything a gdstk cell draws, by value, with its references by name."""
    polygons = sorted((p.layer, p.datatype, tuple(map(tuple, p.points.round(6).tolist()))) for p in gds.polygons)
    labels = sorted((t.text, t.layer, t.texttype, tuple(t.origin)) for t in gds.labels)
    references = sorted((r.cell.name, tuple(r.origin), r.rotation, r.magnification, r.x_reflection) for r in gds.references)
    return polygons, labels, references


def _requests(cell):
    """Each gdstk cell under a coqline cell, with a short account of the request that drew it."""
    request = ", ".join(f"{key}={value}" for key, value in cell.record.items() if not isinstance(value, (list, dict)))
    found = {id(cell.gds): f"{cell.name} ({request})"}
    for child in cell.placed:
        for key, text in _requests(child).items():
            found.setdefault(key, text)
    return found


def _tree(gds):
    """A gdstk cell and every cell under it; gdstk's own dependencies() keeps one cell of each name."""
    found, waiting = [], [gds]
    while waiting:
        current = waiting.pop()
        if any(current is seen for seen in found):
            continue
        found.append(current)
        waiting += [reference.cell for reference in current.references]
    return found


def unique_cells(top, cell):
    """The top cell and every cell under it, once each; two different cells under one name fail, because the GDS
    keeps one of them and every instance of the other silently becomes a copy of it."""
    requests = _requests(cell)
    requests[id(top)] = f"{cell.name} (the top cell)"
    kept = {}
    for gds in _tree(top):
        if gds.name not in kept:
            kept[gds.name] = gds
            continue
        first = kept[gds.name]
        if first is not gds and _shapes(first) != _shapes(gds):
            raise LayoutError(f"two different cells are named {gds.name!r}: {requests.get(id(first), 'a cell')} and "
                              f"{requests.get(id(gds), 'a cell')}; give one of them another name")
    return list(kept.values())

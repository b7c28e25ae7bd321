import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import gdstk
import jinja2

SUBCKT = jinja2.Template(
    """* {{ note }}
.subckt {{ name }} {{ ports | join(' ') }}
{% for device in devices -%}
X{{ device.name }} {{ device.nets | join(' ') }} {{ device.model }} W={{ '%g' % device.w }} L={{ '%g' % device.l }} m={{ device.m }}
{% endfor -%}
.ends {{ name }}
""",
    keep_trailing_newline=True,
)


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

    def rect(self, layer, x0, y0, x1, y1):
        snap = self.kit.snap
        number, datatype = self.kit.layer(layer)
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if box[0] == box[2] or box[1] == box[3]:
            raise ValueError(f"{self.name}: empty {layer} rectangle at {box}")
        self.gds.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
        return box

    def pin(self, name, layer, box):
        if name not in self.ports:
            raise ValueError(f"{self.name}: pin {name} is not a port ({' '.join(self.ports)})")
        self.pins.append(Pin(name, layer, tuple(box)))

    def place(self, other, x=0.0, y=0.0):
        self.gds.add(gdstk.Reference(other.gds, (self.kit.snap(x), self.kit.snap(y))))

    def bbox(self):
        low, high = self.gds.bounding_box()
        return (round(low[0], 6), round(low[1], 6), round(high[0], 6), round(high[1], 6))

    def spice(self):
        note = f"{self.name} on {self.kit.name}, written by coqline from the request, not from the layout"
        return SUBCKT.render(note=note, name=self.name, ports=self.ports, devices=self.devices)

    def top(self):
        """The cell with every pin drawn and labelled on metal, as a new gdstk cell."""
        top = self.gds.copy(self.name)
        for pin in self.pins:
            x0, y0, x1, y1 = pin.box
            number, datatype = self.kit.pins[pin.layer]
            top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
            number, datatype = self.kit.labels[pin.layer]
            top.add(gdstk.Label(pin.name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=datatype))
        return top

    def describe(self):
        """The record that checks read: ports, pins, devices, the device groups and the rings drawn."""
        return {"cell": self.name, "kit": self.kit.name, "ports": self.ports, "pins": [asdict(pin) for pin in self.pins],
                "devices": [asdict(device) for device in self.devices], "rings": self.rings, "record": self.record}

    def write(self, folder):
        folder = Path(folder)
        missing = [port for port in self.ports if port not in {pin.name for pin in self.pins}]
        if missing:
            raise ValueError(f"{self.name}: ports without a pin: {' '.join(missing)}")
        folder.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = self.top()
        library.add(top, *top.dependencies(True))
        library.write_gds(folder / f"{self.name}.gds")
        (folder / f"{self.name}.spice").write_text(self.spice())
        (folder / f"{self.name}.json").write_text(json.dumps(self.describe(), indent=1) + "\n")
        return folder / f"{self.name}.gds", folder / f"{self.name}.spice"

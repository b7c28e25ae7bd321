import math
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KITS = ("sky130A", "ihp-sg13g2")
# kits whose primitives the generators can draw so far
DRAWN_KITS = ("sky130A", "ihp-sg13g2")
KIT_FOLDER = Path(__file__).parent / "kits"


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    family: str
    vdd: float
    grid: float
    models: str
    layers: dict
    labels: dict
    pins: dict
    devices: dict
    rules: dict = field(repr=False)
    capacitance: dict = field(default_factory=dict, repr=False)
    aliases: dict = field(default_factory=dict, repr=False)
    unit: str = ""

    def own(self, name):
        """The kit's own name for a layer or rule that the generators name as sky130A does."""
        return self.aliases.get(name, name)

    def rule(self, name):
        return self.rules[self.own(name)]["value"]

    def cite(self, name):
        """The rule's name as the kit's decks print it."""
        return self.rules[self.own(name)]["rule"]

    def has(self, name):
        """Whether the kit has this layer or rule; an alias to "" marks one that the kit lacks."""
        own = self.own(name)
        return bool(own) and (own in self.layers or own in self.rules)

    def layer(self, name):
        return tuple(self.layers[self.own(name)])

    def pin_layer(self, name):
        return tuple(self.pins[self.own(name)])

    def label_layer(self, name):
        return tuple(self.labels[self.own(name)])

    def device(self, kind):
        if kind not in self.devices:
            raise KitError(f"{self.name} has no device {kind!r}; it has {', '.join(sorted(self.devices))}")
        return self.devices[kind]

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def ceil(self, value):
        return round(math.ceil(value / self.grid - 1e-6) * self.grid, 6)

    def root(self):
        """The kit's folder under PDK_ROOT."""
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError(f"PDK_ROOT is not set, so the {self.name} kit can't be found")
        folder = Path(pdk_root, self.name)
        if not folder.is_dir():
            raise KitError(f"PDK_ROOT is {pdk_root}, which holds no {self.name} kit")
        return folder

    def model_library(self):
        return self.root() / self.models


def kit(name):
    known = ", ".join(KITS)
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; the known kits are {known}")
    return load(KIT_FOLDER / f"{name}.toml", name)


def load(path, name=None):
    known = ", ".join(KITS)
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"kit file {path} can't be read ({error}); the known kits are {known}") from None
    needed = ("name", "family", "vdd", "grid", "models", "layers", "labels", "pins", "devices", "rules")
    missing = [key for key in needed if key not in data]
    if missing:
        raise KitError(f"kit file {path} lacks {', '.join(missing)}; the known kits are {known}")
    if name is not None and data["name"] != name:
        raise KitError(f"kit file {path} is for {data['name']!r}, not {name!r}; the known kits are {known}")
    for key, entry in data["rules"].items():
        if not isinstance(entry, dict) or not isinstance(entry.get("value"), (int, float)) or not entry.get("rule"):
            raise KitError(f"kit file {path}: rule {key} needs a value and the rule's name; the known kits are {known}")
    for key, pair in {**data["layers"], **data["labels"], **data["pins"]}.items():
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(n, int) and 0 <= n < 65536 for n in pair)):
            raise KitError(f"kit file {path}: layer {key} must be [layer, datatype]; the known kits are {known}")
    aliases = data.get("aliases", {})
    for key, own in aliases.items():
        if not isinstance(own, str) or (own and own not in data["layers"] and own not in data["rules"]):
            raise KitError(f"kit file {path}: alias {key} names no layer or rule of the kit; the known kits are {known}")
    return Kit(**{key: data[key] for key in needed}, capacitance=data.get("capacitance", {}), aliases=aliases,
               unit=data.get("unit", ""))

import dataclasses
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# each family's R and C corners by its own names; ihp-sg13g2 also reads sky130's low and high as its bcs and wcs
PASSIVES = {"sky130": {"typ": "typ", "low": "low", "high": "high"},
            "sg13g2": {"typ": "typ", "bcs": "bcs", "wcs": "wcs", "low": "bcs", "high": "wcs"}}

# sky130's combined library pairs the R and C corners in one file, so they move together there
PAIRED = ("sky130",)

# ihp-sg13g2's compact models are OSDI libraries that ngspice loads before it reads the deck
OSDI = {"sg13g2": ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")}
OSDI_FOLDER = "libs.tech/ngspice/osdi"


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    """Devices, R and C corners (typ, low, high on sky130A; typ, bcs, wcs on ihp-sg13g2), Celsius and supply; a
    crossing is one of these."""

    process: str
    res: str
    cap: str
    temp: float
    vdd: float

    def __str__(self):
        passives = [f"{part} {getattr(self, part)}" for part in ("res", "cap") if getattr(self, part) != "typ"]
        return ", ".join([self.process, f"{self.vdd:g} V", f"{self.temp:g} C", *passives])


CORNERS = {"sky130": {"tt": Corner("tt", "typ", "typ", 27, 1.8),
                      "ss_hot": Corner("ss", "high", "high", 85, 1.62),
                      "ff_cold": Corner("ff", "low", "low", -40, 1.98)},
           "sg13g2": {"tt": Corner("tt", "typ", "typ", 27, 1.2),
                      "ss_hot": Corner("ss", "wcs", "wcs", 85, 1.08),
                      "ff_cold": Corner("ff", "bcs", "bcs", -40, 1.32)}}


def corner(k, which="tt"):
    """A CI corner by name, or a crossing given as a Corner, checked against the kit."""
    named = CORNERS.get(k.family, {})
    if not named:
        raise SimulationError(f"the test runner has no corners for {k.name}")
    if isinstance(which, Corner):
        found = which
    elif which in named:
        found = named[which]
    else:
        raise SimulationError(f"no corner {which!r} for {k.name}; the named ones are {', '.join(named)}, "
                              "and a crossing is given as a Corner")
    for part in ("temp", "vdd"):
        value = getattr(found, part)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SimulationError(f"corner {found!r}: {part} must be a number, not {value!r}")
    if found.process not in PROCESSES:
        raise SimulationError(f"corner {found}: process is one of {', '.join(PROCESSES)}")
    names = PASSIVES[k.family]
    for part in ("res", "cap"):
        if getattr(found, part) not in names:
            raise SimulationError(f"corner {found}: {part} is one of {', '.join(names)} on {k.name}")
    if k.family in PAIRED and (found.res == "typ") != (found.cap == "typ"):
        raise SimulationError(f"corner {found}: {k.name} moves R and C off typical together, so give both as low or high")
    own = {part: names[getattr(found, part)] for part in ("res", "cap")}
    if own != {part: getattr(found, part) for part in ("res", "cap")}:
        found = dataclasses.replace(found, **own)
    return found


def section(library, name):
    """The dot cards of a library section, with whole paths, and the sections it calls written out."""
    match = re.search(rf"^[ \t]*\.lib {name}[ \t]*$(.*?)^[ \t]*\.endl", library.read_text(), re.S | re.M | re.I)
    if not match:
        raise SimulationError(f"{library} has no section {name}")
    for line in match[1].split("\n"):
        line = line.strip()
        words = [word.strip("\"'") for word in line.split()]
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            yield from section(library.parent / words[1], words[2])
        elif keyword == ".include":
            yield f".include {library.parent / words[1]}"
        elif line.startswith("."):
            yield line


def _sections(k, found):
    """(library, section) pairs that a deck at the corner reads."""
    if k.family == "sg13g2":
        return [(k.model_library(), f"mos_{found.process}"),
                (k.root() / k.device("rhigh")["library"], f"res_{found.res}"),
                (k.root() / k.device("cap_cmim")["library"], f"cap_{found.cap}")]
    return [(k.model_library(), found.process)]


def model_lines(k, which="tt"):
    """The kit's model cards at a corner, as signoff assembles them."""
    found = corner(k, which)
    lines = []
    for library, name in _sections(k, found):
        if not library.is_file():
            raise SimulationError(f"model library {library} is missing")
        lines += section(library, name)

    # sky130A pairs its R and C corners with typical devices only, so signoff swaps them into the device section
    if k.family in PAIRED and found.res != "typ":
        text = "\n".join(lines)
        swaps = {"res_nom": f"res_{found.res}", "cap_nom": f"cap_{found.cap}",
                 "res_typical__cap_typical": f"res_{found.res}__cap_{found.cap}"}
        for old, new in swaps.items():
            if old not in text:
                raise SimulationError(f"section {found.process} of {library} names no {old} to replace")
            text = text.replace(old, new)
        lines = text.split("\n")

    for line in lines:
        if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
            raise SimulationError(f"corner {found}: model file {line.split(None, 1)[1]} is missing")
    return lines


def spiceinit(k):
    """The run folder's .spiceinit: one thread, and the kit's OSDI libraries and model folder where it has them."""
    lines = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set numdgt=10"]
    if k.family in OSDI:
        folder = k.root() / OSDI_FOLDER
        missing = [name for name in OSDI[k.family] if not (folder / name).is_file()]
        if missing:
            raise SimulationError(f"{k.name} has no {', '.join(missing)} in {folder}")
        lines += [f"osdi '{folder / name}'" for name in OSDI[k.family]]
        lines.append(f"setcs sourcepath = ( $sourcepath {k.model_library().parent} )")
    return "\n".join(lines) + "\n"


def header(k, which="tt"):
    """Model, temperature and supply lines for a deck at a corner."""
    found = corner(k, which)
    lines = model_lines(k, found) + [f".temp {found.temp:g}", f".param vdd={found.vdd:g}"]
    return "\n".join(lines) + "\n"


def values(text):
    """{name: float} from lines 'name = number'; a value that is not a number raises."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            number = float(match[2])
        except ValueError:
            raise SimulationError(f"unparsed value in line {line.strip()!r}") from None
        if not math.isfinite(number):
            raise SimulationError(f"value is not finite in line {line.strip()!r}")
        found[match[1].lower()] = number
    return found


def run(k, deck, netlists, folder, corner="tt", replace=None, wanted=()):
    """Run a bench deck on cell netlists in its own folder, one thread; returns the printed figures."""
    models = header(k, corner)
    init = spiceinit(k)
    text = Path(deck).read_text()
    for old, new in (replace or {}).items():
        if old not in text:
            raise SimulationError(f"{deck}: {old!r} is not in the deck")
        text = text.replace(old, new)
    title, _, body = text.partition("\n")
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    cells = "".join(Path(netlist).read_text() for netlist in netlists)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"{title}\n{models}{cells}{body}\n.end\n")
    (folder / ".spiceinit").write_text(init)
    env = dict(os.environ, PDK=k.name)
    # no limit in seconds: ngspice's own iteration and step counts end a run that can't converge
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=env)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b|simulation\(s\) aborted|timestep too small", log):
        raise SimulationError(f"ngspice failed on {deck}; see {folder / 'run.log'}")
    found = values(done.stdout)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SimulationError(f"{deck} printed no {', '.join(missing)}; see {folder / 'run.log'}")
    return found

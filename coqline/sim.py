import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    """Devices, R and C corners (typ, low, high), Celsius and supply; a crossing is one of these."""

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
                      "ff_cold": Corner("ff", "low", "low", -40, 1.98)}}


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
    for part in ("res", "cap"):
        if getattr(found, part) not in PASSIVES:
            raise SimulationError(f"corner {found}: {part} is one of {', '.join(PASSIVES)}")
    if (found.res == "typ") != (found.cap == "typ"):
        raise SimulationError(f"corner {found}: {k.name} moves R and C off typical together, so give both as low or high")
    return found


def section(library, name):
    """The dot cards of a library section, with whole paths, and the sections it calls written out."""
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not match:
        raise SimulationError(f"{library} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {library.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(k, which="tt"):
    """The kit's model cards at a corner, as signoff assembles them."""
    found = corner(k, which)
    library = k.model_library()
    if not library.is_file():
        raise SimulationError(f"model library {library} is missing")
    lines = list(section(library, found.process))

    # the kit pairs its R and C corners with typical devices only, so signoff swaps them into the device section
    if found.res != "typ":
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
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    env = dict(os.environ, PDK=k.name)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600, env=env)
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

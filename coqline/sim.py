import math
import os
import re
import subprocess
from pathlib import Path

# the test runner covers the typical corner only; signoff runs the others with their passive models
CORNERS = {"sky130": {"tt": ("tt", 27)}}
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def header(k, corner="tt"):
    """Model and corner lines for a deck at the typical corner."""
    try:
        process, temp = CORNERS[k.family][corner]
    except KeyError:
        raise SimulationError(f"the test runner has no corner {corner!r} for {k.name}; only tt") from None
    library = k.model_library()
    if not library.is_file():
        raise SimulationError(f"model library {library} is missing")
    lines = [f".lib {library} {process}", f".temp {temp}", f".param vdd={k.vdd:g}"]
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

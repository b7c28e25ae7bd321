import math
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path

import coqline
from coqline import sim
from coqline.layout import Cell, Device
from coqline.prim import RequestError, res
from coqline.sizing import passives

NAME = "rh_trim"
PORTS = ("SH", "VB2", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "VSS")
# a cell whose fixed section holds the NMOS of a share above 0 needs the supply for that NMOS's gate
SHARED_PORTS = ("SH", "VB2", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "VDD", "VSS")
BITS = 4
CODES = 2 ** BITS

# switch on-resistance over its branch resistor at ss, -40 C and low supply: the limit, and the aim that leaves
# room for the wiring that extraction adds
LIMIT = 0.05
AIM = 0.045
PROBE_AMPS = 1e-6

# wide fingers avoid the narrow-width rise in threshold, and at 8 um the four switches come out at 1, 2, 4 and 8
# fingers on sky130A, the least width in all
FINGER = 8.0
MOST_FINGERS = 64

# the reach is rounded outward to this, which leaves a little room for the switches' own process spread
ROUNDING = 0.02

# the NMOS in series with the fixed section, gate on VDD, whose on-resistance rises with temperature where the
# res_xhigh_po body's falls: its finger is drawn at this width and length, and it takes at most this share
SERIES_FINGER = 5.0
SERIES_LENGTH = 0.5
MOST_SHARE = 0.5

# a resistor across the series NMOS of this many times its on-resistance keeps SH on VB2 while VDD is low: with the
# NMOS alone, source stepping left SH afloat and completed on a false state at ff and -40 C (design review C23)
BLEED = 50

# per kit family: R_H's resistor, and the level of VB2, where the switches' sources sit
FAMILIES = {"sky130": {"resistor": "res_xhigh_po", "vb2": 0.6}}

PLANS = {}


@dataclass(frozen=True)
class Section:
    """Parallel resistor units: width and length (um), count, and their combined typical ohms at 27 C."""

    w: float
    l: float
    units: int
    ohms: float


@dataclass(frozen=True)
class Switch:
    """An NMOS switch of equal fingers, with its on-resistance at tt and at the cold slow low-supply crossing,
    and that resistance over its branch resistor at the crossing."""

    w: float
    l: float
    fingers: int
    ohms_typical: float
    ohms_cold: float
    share: float


@dataclass(frozen=True)
class Series:
    """The NMOS in series with the fixed section, gate on VDD and source on VB2: fingers of w by l, and its
    on-resistance at tt and the least and most over the process corners, all at 27 C and the nominal supply; and
    the bleed resistor across it."""

    w: float
    l: float
    fingers: int
    ohms_typical: float
    ohms_least: float
    ohms_most: float
    bleed: Section = None

    def across(self, ohms, bleed_ohms=None):
        """The NMOS at ohms in parallel with its bleed (at its typical value unless given)."""
        if self.bleed is None:
            return ohms
        bleed_ohms = self.bleed.ohms if bleed_ohms is None else bleed_ohms
        return ohms * bleed_ohms / (ohms + bleed_ohms)


@dataclass(frozen=True)
class Plan:
    """R_H with its trim: a fixed section, with the series NMOS of a share above 0, and four switched branches.
    codes holds R_H at each code at tt."""

    kit: str
    ohms: float
    vb2: float
    reach: tuple
    crossing: str
    fixed: Section
    resistors: tuple
    switches: tuple
    codes: tuple
    nominal: int
    share: float = 0.0
    series: Series = None

    @property
    def steps(self):
        """Each step from code c to c + 1, as a ratio of R_H."""
        return tuple(high / low for high, low in zip(self.codes, self.codes[1:]))

    @property
    def worst_step(self):
        return max(self.steps)

    @property
    def worst_quantisation(self):
        """The largest error left when the nearer code is chosen at the geometric midpoint of a step."""
        return math.sqrt(self.worst_step) - 1


def family(k):
    if not isinstance(k, coqline.Kit):
        raise RequestError(f"the trim is sized for a kit from coqline.kit(), not {k!r}")
    if k.family not in FAMILIES:
        raise RequestError(f"no trim data (VB2's level and the R_H resistor) for {k.name}, whose family is "
                           f"{k.family}; the families with data are {', '.join(FAMILIES)}")
    return FAMILIES[k.family]


def crossing(k):
    """Slow devices at -40 C and low supply with low R: the switches' worst case against their branches."""
    return sim.corner(k, sim.Corner("ss", "low", "low", -40, round(0.9 * k.vdd, 6)))


def _positive(label, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise RequestError(f"{label} must be a positive number, not {value!r}")


def _outward(low, high):
    return (round(math.floor(low / ROUNDING + 1e-9) * ROUNDING, 6),
            round(math.ceil(high / ROUNDING - 1e-9) * ROUNDING, 6))


def reach(k, ohms=500.0, farads=2e-12, rounded=True):
    """The lowest and highest factor on R_H that the trim must reach: the inverse of the process spread of
    R_H C_H at 27 C on the kit's models, rounded outward to ROUNDING unless told."""
    _positive("ohms", ohms)
    _positive("farads", farads)
    w = max(k.device(family(k)["resistor"])["widths"])
    typical = passives.read(k, "tt")
    l = typical.length(w, 4 * ohms)
    side = typical.side(farads)

    def tau(which):
        models = passives.read(k, sim.Corner("tt", which, which, 27, k.vdd)) if which != "typ" else typical
        return models.resistance(w, l, 27) * models.capacitance(side, side)

    low = 1 / (tau("high") / tau("typ"))
    high = 1 / (tau("low") / tau("typ"))
    return _outward(low, high) if rounded else (low, high)


def weights(low, high):
    """Conductances of the fixed section and of bits 0 to 3, in units of 1 / nominal R_H. The first step that each
    bit makes (codes 0, 1, 3 and 7 upward) is the same ratio, every later step is smaller, and codes 1 and 14
    sit at high and low, which leaves one code to spare at each end."""
    if not 0 < low < 1 < high:
        raise RequestError(f"the trim's reach must hold 1, not x {low} to x {high}")

    def build(step):
        fixed = 1 / (high * (1 + step))
        bits = []
        for _ in range(BITS):
            below = fixed + sum(bits)
            bits.append(below * (1 + step) - fixed)
        return fixed, bits

    # code 14 holds every bit but bit 0, and its conductance rises with the step
    least, most = 1e-6, 1.0
    for _ in range(200):
        step = (least + most) / 2
        fixed, bits = build(step)
        if fixed + sum(bits[1:]) < 1 / low:
            least = step
        else:
            most = step
    return build(most)


def _on_resistance(k, corner, vb2, folder, w=FINGER, l=None, fingers=1):
    """The switch (one finger unless told), on, at VB2's level: ohms from an operating point at the corner."""
    device = k.device("nfet")
    probe = Cell(k, "trim_switch_probe", ports=["D", "G", "S", "B"])
    probe.devices.append(Device("S", device["model"], ("D", "G", "S", "B"), w, device["l_min"] if l is None else l,
                                fingers))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "switch.spice").write_text(probe.spice())
    (folder / "switch.sp").write_text(
        "trim switch on-resistance\n"
        "vgate gate 0 {vdd}\n"
        f"vlevel level 0 {vb2}\n"
        f"itest level drain {PROBE_AMPS}\n"
        "xswitch drain gate level 0 trim_switch_probe\n"
        ".control\nop\n"
        f"let switch_ohms = (v(drain) - v(level)) / {PROBE_AMPS}\n"
        "print switch_ohms\n.endc\n.end\n")
    figures = sim.run(k, folder / "switch.sp", [folder / "switch.spice"], folder, corner=corner, wanted=["switch_ohms"])
    return figures["switch_ohms"]


def _section(k, models, w, ohms):
    """The fewest parallel units of width w, each at least the shortest segment, that give ohms."""
    shortest = res.shortest(k, w)
    units = max(1, math.ceil(models.resistance(w, shortest) / ohms))
    l = max(k.snap(models.length(w, ohms * units)), shortest)
    return Section(w, l, units, models.resistance(w, l) / units)


SERIES = {}


def series_ohms(k, device, corner, vb2=0.0):
    """The series NMOS's on-resistance at a corner: gate on the corner's supply, source and body at VB2's level."""
    corner = sim.corner(k, corner)
    key = (k.name, device.w, device.l, device.fingers, corner, float(vb2))
    if key not in SERIES:
        with tempfile.TemporaryDirectory(prefix="trim_series_") as folder:
            SERIES[key] = _on_resistance(k, corner, vb2, Path(folder), device.w, device.l, device.fingers)
    return SERIES[key]


def series(k, ohms, vb2=0.0):
    """The series NMOS for ohms at tt: fingers of SERIES_FINGER by SERIES_LENGTH, their count rounded and their
    width then scaled so that it comes out near ohms, with its on-resistance over the process corners at 27 C."""
    _positive("the series NMOS's ohms", ohms)
    unit = Series(SERIES_FINGER, SERIES_LENGTH, 1, 0.0, 0.0, 0.0)
    finger = series_ohms(k, unit, "tt", vb2)
    fingers = max(1, round(finger / ohms))
    w = k.snap(SERIES_FINGER * finger / (ohms * fingers))
    least = k.device("nfet")["w_min"]
    if w < least:
        raise RequestError(f"a series NMOS of {ohms:.6g} ohms needs fingers {w:g} um wide, under the kit's "
                           f"{least:g} um")
    sized = Series(w, SERIES_LENGTH, fingers, 0.0, 0.0, 0.0)
    values = [series_ohms(k, sized, sim.Corner(process, "typ", "typ", 27, k.vdd), vb2) for process in sim.PROCESSES]
    data = family(k)
    narrow = sorted(k.device(data["resistor"])["widths"])[0]
    bleed = _section(k, passives.read(k, "tt"), narrow, BLEED * values[0])
    return Series(w, SERIES_LENGTH, fingers, values[0], min(values), max(values), bleed)


def plan(k, ohms=500.0, farads=2e-12, vb2=None, share=0.0):
    """The sizing of R_H with its 4-bit trim: a fixed section in parallel with four switched branches, each a
    resistor from SH to an inner node and an NMOS switch from there to VB2. Code 0 is the highest R_H. VB2's
    level defaults to the kit family's. A share above 0 is the part of the fixed section's resistance, at tt and
    27 C, taken by an NMOS in series with it (gate on VDD): its on-resistance rises with temperature where the
    resistor's falls, and the reach is widened by its own process spread."""
    data = family(k)
    _positive("ohms", ohms)
    _positive("farads", farads)
    vb2 = data["vb2"] if vb2 is None else vb2
    if isinstance(vb2, bool) or not isinstance(vb2, (int, float)) or not 0 <= vb2 < k.vdd:
        raise RequestError(f"vb2 must be a level in volts from 0 to below the supply ({k.vdd:g} V), not {vb2!r}")
    if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0 <= share <= MOST_SHARE:
        raise RequestError(f"share is the series NMOS's part of the fixed section, from 0 to {MOST_SHARE:g}, "
                           f"not {share!r}")
    requested = float(share)
    key = (k.name, float(ohms), float(farads), float(vb2), requested)
    if key in PLANS:
        return PLANS[key]

    low, high = reach(k, ohms, farads)
    in_series = None
    if share:
        # the NMOS's process spread moves the fixed section, and so R_H by at most as much, so the reach is widened
        # by it before the weights are found
        fixed_share, _ = weights(low, high)
        in_series = series(k, share * ohms / fixed_share, vb2)
        low, high = reach(k, ohms, farads, rounded=False)
        low, high = _outward(low * (1 - share * (in_series.ohms_most / in_series.ohms_typical - 1)),
                             high * (1 + share * (1 - in_series.ohms_least / in_series.ohms_typical)))
    fixed_share, bit_shares = weights(low, high)

    # the fixed section is drawn in R_H's wide units, the branches one width narrower, which on sky130A quarters
    # their area and takes a third off the capacitance that the branches add at SH
    widths = sorted(k.device(data["resistor"])["widths"])
    wide, narrow = widths[-1], widths[-2 if len(widths) > 1 else -1]
    typical = passives.read(k, "tt")
    cold_corner = crossing(k)
    cold = passives.read(k, cold_corner)
    with tempfile.TemporaryDirectory(prefix="trim_") as folder:
        finger_typical = _on_resistance(k, "tt", vb2, Path(folder, "tt"))
        finger_cold = _on_resistance(k, cold_corner, vb2, Path(folder, "cold"))

    in_part = in_series.across(in_series.ohms_typical) if in_series else 0.0
    fixed_ohms = ohms / fixed_share - in_part
    if fixed_ohms <= 0:
        raise RequestError(f"the series NMOS leaves the fixed section no resistor ({fixed_ohms:.6g} ohms)")
    fixed = _section(k, typical, wide, fixed_ohms)
    fixed_total = fixed.ohms + in_part
    if ohms / bit_shares[0] > typical.resistance(narrow, res.LARGEST_SIDE):
        raise RequestError(f"an R_H of {ohms:g} ohms needs a bit-0 branch of {ohms / bit_shares[0]:.6g} ohms, "
                           f"which is longer than {res.LARGEST_SIDE:g} um at w = {narrow:g} um")
    resistors, switches = [], []
    for share in bit_shares:
        # the branch's whole resistance, switch included, bounds its resistor from above, so this first count is
        # never too high
        section = _section(k, typical, narrow, ohms / share)
        fingers = math.ceil(finger_cold / (AIM * cold.resistance(section.w, section.l) / section.units))
        if fingers > MOST_FINGERS:
            raise RequestError(f"at VB2 = {vb2:g} V a switch of bit {len(switches)} needs {fingers} fingers of "
                               f"{FINGER:g} um to stay within {100 * AIM:g} % of its branch at {cold_corner}; "
                               "VB2 sits too high for NMOS switches")
        while True:
            section = _section(k, typical, narrow, ohms / share - finger_typical / fingers)
            against = cold.resistance(section.w, section.l) / section.units
            if finger_cold / fingers <= AIM * against:
                break
            fingers += 1
        resistors.append(section)
        switches.append(Switch(FINGER, k.device("nfet")["l_min"], fingers, finger_typical / fingers,
                               finger_cold / fingers, finger_cold / fingers / against))

    branches = [1 / (section.ohms + switch.ohms_typical) for section, switch in zip(resistors, switches)]
    codes = tuple(1 / (1 / fixed_total + sum(branch for bit, branch in enumerate(branches) if code >> bit & 1))
                  for code in range(CODES))
    nominal = min(range(CODES), key=lambda code: abs(math.log(codes[code] / ohms)))
    PLANS[key] = Plan(k.name, float(ohms), float(vb2), (low, high), str(cold_corner), fixed, tuple(resistors),
                      tuple(switches), codes, nominal, requested, in_series)
    return PLANS[key]


def rh_trim(k, ohms=500.0, farads=2e-12, vb2=None, name=NAME, share=0.0):
    """R_H with its trim as a cell whose netlist is rendered from the plan: ports SH VB2 TRIM3 TRIM2 TRIM1 TRIM0 VSS,
    with VDD before VSS where a share above 0 puts an NMOS in series with the fixed section. A branch whose switch
    is off still reaches SH through its resistor, so no node floats."""
    design = plan(k, ohms, farads, vb2, share)
    resistor = k.device(family(k)["resistor"])["model"]
    nfet = k.device("nfet")["model"]
    cell = Cell(k, name, ports=list(SHARED_PORTS if design.series else PORTS))
    fixed = design.fixed
    if design.series:
        part = design.series
        cell.devices += [Device("RF", resistor, ("SH", "NF", "VSS"), fixed.w, fixed.l, fixed.units),
                         Device("SF", nfet, ("NF", "VDD", "VB2", "VSS"), part.w, part.l, part.fingers),
                         Device("RB", resistor, ("NF", "VB2", "VSS"), part.bleed.w, part.bleed.l, part.bleed.units)]
    else:
        cell.devices.append(Device("RF", resistor, ("SH", "VB2", "VSS"), fixed.w, fixed.l, fixed.units))
    for bit, (section, switch) in enumerate(zip(design.resistors, design.switches)):
        inner = f"N{bit}"
        cell.devices += [
            Device(f"R{bit}", resistor, ("SH", inner, "VSS"), section.w, section.l, section.units),
            Device(f"S{bit}", nfet, (inner, f"TRIM{bit}", "VB2", "VSS"), switch.w, switch.l, switch.fingers)]
    cell.record.update(asdict(design), worst_step=design.worst_step, worst_quantisation=design.worst_quantisation)
    return cell

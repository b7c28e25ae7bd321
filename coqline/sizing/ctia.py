import argparse
import math
import re
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

import coqline
from coqline import sim
from coqline.blocks import tia, trim
from coqline.prim import RequestError
from coqline.sizing import gmid, passives

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches/ctia/op.sp"
BOLTZMANN = 1.380649e-23
REFERENCE = 10e-6
LOAD = 0.5e-12
MARGIN = 0.10

# the noise bench's sweep (dec 20 from 10 kHz to 1 GHz), the bandwidth bench's sweep (dec 50 from 1 MHz to 10 GHz),
# and a time grid for the pulse responses, long enough that R_F C_F's tail has died before it wraps round
NOISE_GRID = 1e4 * 10 ** (np.arange(101) / 20)
AC_GRID = 1e6 * 10 ** (np.arange(201) / 50)
STEP = 10e-12
SAMPLES = 2 ** 17
CHUNK = 4096

# a 5 ns rectangular pulse with 100 ps edges from 2 ns (the noise bench's), and a short charge for the rise time:
# (delay, edge, flat top) in seconds, and the span after the charge in which PRE's peak is read
PULSE = (2e-9, 100e-12, 4.9e-9)
CHARGE = (1e-9, 10e-12, 20e-12)
SETTLED = 4e-9

PART, NGSPICE = "part", "ngspice"
ALIASES = {"GRP": "PRE"}
NODES = ("IN", "PG", "XC", "X", "XF", "Y", "YZ", "PRE", "SH", "TA", "D1", "N1", "OUT", "VCAS", "IBIAS", "NB",
         "PD", "PB", "HGB", "PO", "GG", "GN", "GS", "GT")
BITS = 4

# device, size, drain, gate, source; the rails and the servo's own nodes are AC ground, and the group's inner node
# follows PRE through the group in high gain
DEVICES = (
    ("MN1", "input_n", "XC", "IN", "VSS"),
    ("MNC", "cascode", "X", "VCAS", "XC"),
    ("MP1", "input_p", "X", "PG", "VDD"),
    ("MN2", "second_n", "Y", "X", "VSS"),
    ("MP2", "second_load", "Y", "PB", "VDD"),
    ("MP3", "output_p", "PRE", "Y", "VDD"),
    ("MN3", "output_sink", "PRE", "NB", "VSS"),
    ("MA1", "a2_pair", "D1", "SH", "TA"),
    ("MA2", "a2_pair", "N1", "VSS", "TA"),
    ("MAT", "a2_tail", "TA", "GT", "VDD"),
    ("MAL1", "a2_load", "D1", "D1", "VSS"),
    ("MAL2", "a2_load", "N1", "D1", "VSS"),
    ("MO1", "buffer_n", "OUT", "N1", "VSS"),
    ("MO2", "buffer_p", "OUT", "PO", "VDD"),
    ("MGA", "gm_unit", "GG", "GG", "VDD"),
    ("MGB", "gm_wide", "GN", "GG", "GS"),
    ("MGN1", "gm_sink", "GN", "GN", "VSS"),
    ("MGN2", "gm_sink", "GG", "GN", "VSS"),
    ("MB0", "ref", "IBIAS", "IBIAS", "VSS"),
    ("MBP", "ref_p_sink", "PD", "NB", "VSS"),
    ("MPD", "ref_p", "PD", "PD", "VDD"),
    ("MCS", "cascode_source", "VCAS", "PB", "VDD"),
    ("MCB", "cascode_bias", "VCAS", "VCAS", "VSS"),
    ("MRN", "replica_sink", "RM", "NB", "VSS"),
    ("MST", "servo_tail", "ST", "NB", "VSS"),
    ("MSW", "group_switch", "GRP", "HGB", "IN"),
    ("MIN", "inverter_n", "HGB", "HG", "VSS"),
    ("MIP", "inverter_p", "HGB", "HG", "VDD"),
)

# element, size, the two nodes; R_H comes from the trim's plan
PASSIVES = (
    ("CF1", "feedback_unit", "IN", "PRE"),
    ("RF", "feedback_resistor", "IN", "PRE"),
    ("CC1", "coupling", "IN", "PG"),
    ("RB1", "gate_bias", "PG", "VB1"),
    ("RXF", "servo_filter", "X", "XF"),
    ("CXF", "servo_cap", "XF", "VSS"),
    ("CCOMP", "compensation", "YZ", "XC"),
    ("RZ", "compensation_resistor", "Y", "YZ"),
    ("CH", "shaper_cap", "PRE", "SH"),
    ("RO", "buffer_feedback", "OUT", "N1"),
    ("CO1", "pole_cap", "N1", "VSS"),
    ("CO3", "push_cap", "N1", "PO"),
    ("RO3", "push_bias", "PB", "PO"),
    ("RG", "gm_resistor", "VDD", "GS"),
    ("RGT", "bias_filter", "GG", "GT"),
    ("CGT", "bias_cap", "VDD", "GT"),
    ("CO2", "output_cap", "OUT", "VSS"),
    ("RNB", "bias_filter", "IBIAS", "NB"),
    ("CNB", "bias_cap", "NB", "VSS"),
    ("RPB", "bias_filter", "PD", "PB"),
    ("CPB", "bias_cap", "VDD", "PB"),
    ("CCAS", "bias_cap", "VCAS", "VSS"),
)

TERMS = (
    ("feedback resistor", ("RF",)),
    ("input pair, thermal", ("MN1.thermal", "MP1.thermal")),
    ("input pair, flicker", ("MN1.flicker", "MP1.flicker")),
    ("input cascode", ("MNC",)),
    ("shaper resistor", ("RH",)),
    ("second stage", ("MN2", "MP2", "RZ")),
    ("third stage", ("MP3", "MN3")),
    ("a2 pair", ("MA1", "MA2")),
    ("a2 loads", ("MAL1", "MAL2")),
    ("a2 tail", ("MAT",)),
    ("pole pair", ("MO1", "MO2", "RO", "RO3")),
    ("bias lines", ("MB0", "MBP", "MPD", "MCS", "MCB", "MIN", "RNB", "RPB", "RB1", "RXF", "MGA", "MGB", "MGN1", "MGN2",
                    "RG", "RGT")),
)

# supply branches, each named by the device that carries it from VDD (the reference by its diode)
BRANCHES = (
    ("reference", "MB0"),
    ("reference mirror", "MPD"),
    ("cascode bias", "MCS"),
    ("servo", "MST"),
    ("replica", "MRP"),
    ("input pair", "MP1"),
    ("second stage", "MP2"),
    ("output stage", "MP3"),
    ("a2 pair", "MAT"),
    ("pole pair", "MO2"),
    ("a2 bias", "MGA"),
    ("a2 bias resistor", "MGB"),
)

HEADROOM = ("MN1", "MNC", "MP1", "MP3", "MN3", "MA1", "MA2", "MAT", "MO1", "MO2")
PARAMETERS = ("id", "gm", "gds", "vds", "vgs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo",
              "capbd", "capbs")
MOS = re.compile(r"^X(\w+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+) m=(\d+)(?: \w+=\S+)*$", re.M)


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    name: str
    corner: sim.Corner
    tables: str


def points(k):
    """The CI corners, then slow devices hot with low R and C and fast devices cold with high R and C."""
    named = sim.CORNERS.get(k.family)
    if not named:
        raise ModelError(f"the test runner has no corners for {k.name}")
    found = [Point(name, sim.corner(k, name), name) for name in named]
    slow, fast = sim.corner(k, "ss_hot"), sim.corner(k, "ff_cold")
    found.append(Point("ss_hot_low_rc", replace(slow, res="low", cap="low"), "ss_hot"))
    found.append(Point("ff_cold_high_rc", replace(fast, res="high", cap="high"), "ff_cold"))
    return found


def limits(k):
    """The bandwidth and noise rows and the supply row of the ctia's locked limits, with the margin the sizing wants."""
    path = ROOT / "signoff" / f"ctia_{k.family}.limits.toml"
    try:
        rows = {row["name"]: row for row in tomllib.loads(path.read_text())["spec"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise ModelError(f"the ctia limits {path} can't be read ({error})") from None
    return {"bandwidth": rows["bandwidth_high_gain"]["min"] * (1 + MARGIN),
            "noise": rows["noise_input_referred"]["max"] * (1 - MARGIN),
            "supply": rows["supply_current"]["max"] * (1 - MARGIN)}


# currents

def ratio(output, reference):
    return (output.w * output.m / output.l) / (reference.w * reference.m / reference.l)


def mirrored(k, tables, reference, amps, output):
    """The current of a mirror output of another length than its reference: the reference's V_GS at its current
    density, and the output's density at that V_GS, both from the gm/Id tables at the drain voltage of 0.9 V."""
    kind = "pfet" if reference.model == k.device("pfet")["model"] else "nfet"

    def curve(device):
        rows = sorted((row for row in gmid.table(k.name, kind, tables)
                       if abs(row["l_um"] - device.l) < 1e-9 and row["vds_v"] == 0.9), key=lambda row: row["vgs_v"])
        if not rows:
            raise ModelError(f"the {kind} table at {tables} has no length {device.l:g} um")
        return np.array([row["vgs_v"] for row in rows]), np.log([row["id_ua_um"] for row in rows])

    levels, densities = curve(reference)
    wanted = math.log(amps / (reference.w * reference.m) * 1e6)
    if not densities[0] <= wanted <= densities[-1]:
        raise ModelError(f"{amps * 1e6:.3g} uA is outside the {kind} table of the reference at {tables}")
    gate = float(np.interp(wanted, densities, levels))
    levels, densities = curve(output)
    return math.exp(float(np.interp(gate, levels, densities))) * output.w * output.m * 1e-6


def currents(sizes, loop, k=None, tables="tt"):
    """Drain currents of the mirrors, from their ratios to the 10 uA reference; the pair is the stack replica's
    current scaled by the pair's size over the replica's, A2's tail is the constant-gm loop's current (loop, A)
    scaled by the tail's size over the loop's unit, and the pole pair's pull-up, shorter than its reference, is
    read from the kit's tables (the ratio of sizes where no kit is given)."""
    found = {"MB0": REFERENCE}
    found["MBP"] = found["MPD"] = REFERENCE * ratio(sizes["ref_p_sink"], sizes["ref"])
    found["MCS"] = found["MCB"] = found["MPD"] * ratio(sizes["cascode_source"], sizes["ref_p"])
    found["MST"] = REFERENCE * ratio(sizes["servo_tail"], sizes["ref"])
    found["MRN"] = found["MRP"] = REFERENCE * ratio(sizes["replica_sink"], sizes["ref"])
    found["MN1"] = found["MNC"] = found["MP1"] = found["MRP"] * ratio(sizes["input_p"], sizes["replica_p"])
    found["MN2"] = found["MP2"] = found["MPD"] * ratio(sizes["second_load"], sizes["ref_p"])
    found["MN3"] = found["MP3"] = REFERENCE * ratio(sizes["output_sink"], sizes["ref"])
    found["MGA"] = found["MGB"] = found["MGN1"] = found["MGN2"] = loop
    found["MAT"] = loop * ratio(sizes["a2_tail"], sizes["gm_unit"])
    found["MA1"] = found["MA2"] = found["MAL1"] = found["MAL2"] = found["MAT"] / 2
    if k is None:
        found["MO1"] = found["MO2"] = found["MPD"] * ratio(sizes["buffer_p"], sizes["ref_p"])
    else:
        found["MO1"] = found["MO2"] = mirrored(k, tables, sizes["ref_p"], found["MPD"], sizes["buffer_p"])
    return found


def loop_current(k, block, corner, reference, view=NGSPICE):
    """The constant-gm loop's current at a corner, from its current at tt (reference, A) by the weak-inversion law
    n U_T ln(K) / R_G: it goes as the absolute temperature over the loop's resistor, the resistor with its body's
    tempco in the part view."""
    corner = sim.corner(k, corner)
    typical, models = passives.read(k, "tt"), passives.read(k, corner)
    resistor = block.sizes["gm_resistor"]
    ohms = _ohms(models, resistor, corner.temp, view == PART)
    return reference * (corner.temp + 273.15) / 300.15 * _ohms(typical, resistor, 27, False) / ohms


def branches(sizes, loop, k=None, tables="tt"):
    amps = currents(sizes, loop, k, tables)
    return {label: amps[device] for label, device in BRANCHES}


# operating point

def _devices(text, k):
    kinds = {k.device(kind)["model"]: kind for kind in ("nfet", "pfet")}
    return {match[1]: (kinds[match[6]], match[6], match[2], match[3], match[4])
            for match in MOS.finditer(text) if match[6] in kinds}


def _node(name):
    """A subcircuit node as the bench sees it: ports by their bench names, the rest inside xdut."""
    ports = {"IN": "in", "OUT": "out", "HG": "hg", "IBIAS": "ibias", "VDD": "vdd",
             **{f"TRIM{bit}": f"trim{bit}" for bit in range(BITS)}}
    if name == "VSS":
        return None
    return f"v({ports.get(name, 'xdut.' + name.lower())})"


def _probed(k, block, devices):
    """Devices at a length the gm/Id tables don't hold."""
    lengths = {row["l_um"] for kind in ("nfet", "pfet") for row in gmid.table(k.name, kind, "tt")}
    found = []
    for name, size, *_ in DEVICES:
        device = block.sizes[size]
        if name in devices and not any(abs(device.l - length) < 1e-9 for length in lengths):
            found.append(name)
    return found


def deck(k, block):
    """The op bench's circuit with a print of every device and node, and a copy of each device that the tables
    can't serve, biased alone at its operating point, with its gate-referred noise at the tables' frequencies."""
    if not BENCH.is_file():
        raise ModelError(f"the op bench {BENCH} is missing")
    title, _, body = BENCH.read_text().partition("\n")
    circuit = body.split("\n.control", 1)[0].replace("$ROOT", str(ROOT))
    setup = gmid.setup(k.name)
    devices = _devices(block.spice(), k)
    probes = _probed(k, block, devices)
    lines = ["ctia sizing model: operating point", circuit.strip(), ""]
    sizes = {name: size for name, size, *_ in DEVICES}
    for name in probes:
        kind = devices[name][0]
        device = block.sizes[sizes[name]]
        tag = f"probe_{name.lower()}"
        words = setup.instance(tag, kind, f"{tag}_d", f"{tag}_g", f"{tag}_s", device.l, device.w * device.m,
                               device.m).split()

        # the body on its rail, as in the block, where the tables hold it on the source
        words[4] = "vdd" if kind == "pfet" else "0"
        lines += [f"v{tag}_g {tag}_g 0 0 ac 1", f"v{tag}_s {tag}_s 0 0", f"v{tag}_d {tag}_d 0 0",
                  f"h{tag} {tag}_o 0 v{tag}_d 1", " ".join(words)]
    # a transient in 10 ns steps sets the operating point, as in the benches (design review C12)
    lines += [".control", "optran 0 0 1 10n 100u 0", "op"]
    nodes = sorted({node for _, _, *terminals in devices.values() for node in terminals[:3]} - {"VSS"})
    for node in nodes:
        lines += [f"let v_{node.lower()} = {_node(node)}", f"print v_{node.lower()}"]
    for name, (kind, model, *_) in devices.items():
        for parameter in PARAMETERS:
            vector = f"@{setup.prefix}.xdut.x{name.lower()}.{setup.prefix}{model}[{parameter}]"
            lines += [f"let {name.lower()}_{parameter} = {vector}", f"print {name.lower()}_{parameter}"]
    for name in probes:
        tag = f"probe_{name.lower()}"
        for end, node in zip("dgs", devices[name][2:]):
            level = _node(node) or "0"
            lines += [f"let probe_level = {level}", f"alter v{tag}_{end} dc = $&probe_level"]
    if probes:
        lines.append("op")
    for name in probes:
        tag = f"probe_{name.lower()}"
        kind, model, *_ = devices[name]
        for parameter in PARAMETERS:
            lines += [f"let {tag}_{parameter} = {setup.vector(tag, kind, parameter)}", f"print {tag}_{parameter}"]
    for name in probes:
        tag = f"probe_{name.lower()}"

        # ngspice names a plot from a count that only destroy all resets
        lines += ["destroy all", f"noise v({tag}_o) v{tag}_g lin 2 {gmid.FREQUENCIES[0]:g} {gmid.FREQUENCIES[1]:g}",
                  "setplot noise1", f"let {tag}_low = inoise_spectrum[0]", f"let {tag}_high = inoise_spectrum[1]",
                  f"print {tag}_low {tag}_high"]

    # the supply from a short transient, because the branch currents of an operating point that ngspice took from
    # its transient fallback still hold the capacitors' currents of the transient's last step (design review C17)
    lines += ["tran 100p 5n", "meas tran idd_average avg i(vdd) from=1n to=5n", "let idd = -idd_average", "print idd",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def operating_point(k, point, folder):
    """Figures of one operating-point run of the schematic at the point's corner."""
    folder = Path(folder)
    block = tia.ctia(k)
    netlist = block.write(folder)
    text, probes = deck(k, block)
    (folder / "op.sp").write_text(text)
    settings = [path for path in (ROOT / "benches/ctia" / f"trim_{k.family}.spice",) if path.is_file()]
    figures = sim.run(k, folder / "op.sp", [netlist, *settings], folder / "run", corner=point.corner, wanted=["idd"])
    expected = sum(branches(block.sizes, abs(figures["mga_id"]), k, point.tables).values())
    if abs(figures["idd"] / expected - 1) > 0.2:
        raise ModelError(f"the operating point at {point.name} draws {figures['idd'] * 1e3:.3f} mA against "
                         f"{expected * 1e3:.3f} mA from the mirrors, which looks like a wrong solution; see {folder / 'run'}")
    figures["probes"] = probes
    return figures


def nodeset(figures):
    """A .nodeset card of the operating point's node voltages. ngspice's source stepping fails on this schematic
    in a transient's own operating point and can leave it in a wrong state (OUT at -1.2 V), which this avoids."""
    ports = {"in", "out", "ibias"}
    levels = [(name[2:], value) for name, value in figures.items() if name.startswith("v_") and isinstance(value, float)]
    return ".nodeset " + " ".join(f"v({node if node in ports else 'xdut.' + node})={value:.6g}"
                                  for node, value in levels if node not in ("vdd", "hg"))


def operating_points(k, work=None):
    """One run per point, three at most at once."""
    folder = Path(work or tempfile.mkdtemp(prefix="ctia_sizing_"))
    found = points(k)

    # the trim's plan runs ngspice itself the first time a block is made, so it is made once before the pool
    tia.ctia(k)
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = list(pool.map(lambda point: operating_point(k, point, folder / point.name), found))
    return dict(zip((point.name for point in found), runs))


# device parameters

@dataclass(frozen=True)
class Small:
    """Small-signal parameters of one device (S, F), with its channel noise as drain current: a white part (A^2/Hz)
    and a flicker part (A^2, over f)."""

    gm: float
    gds: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    thermal: float
    flicker: float
    source: str


def _spectrum(gm, low, high):
    """White and 1/f parts of a gate-referred density given at the tables' two frequencies, as drain current."""
    first, second = gmid.FREQUENCIES
    flicker = max(0.0, (low - high) / (1 / first - 1 / second))
    return gm ** 2 * (high - flicker / second), gm ** 2 * flicker


def _table(k, kind, corner, l, vds, density):
    """Every table column at a current density (uA/um) in one length and drain voltage."""
    rows = [row for row in gmid.table(k.name, kind, corner) if abs(row["l_um"] - l) < 1e-9 and row["vds_v"] == vds]
    levels = np.log([row["id_ua_um"] for row in rows])
    if not levels[0] <= math.log(density) <= levels[-1]:
        raise ModelError(f"{density:.4g} uA/um is outside the {kind} table at {corner}, l {l:g} um, vds {vds:g} V")
    ratio_at = float(PchipInterpolator(levels, [row["gm_id"] for row in rows])(math.log(density)))
    return gmid.lookup(k.name, kind, corner, l, ratio_at, vds)


def _from_table(k, kind, corner, device, amps, vds):
    drains = sorted({row["vds_v"] for row in gmid.table(k.name, kind, corner)})
    nearest = min(drains, key=lambda value: abs(value - abs(vds)))
    width = device.w * device.m
    row = _table(k, kind, corner, device.l, nearest, amps / width * 1e6)
    gm = row["gm_id"] * amps
    cgg, cgs, cgd, cdd = (row[column] * width * 1e-15 for column in ("cgg_ff_um", "cgs_ff_um", "cgd_ff_um", "cdd_ff_um"))
    thermal, flicker = _spectrum(gm, *((row[column] * 1e-9) ** 2 / width for column in ("vn_1meg_nv", "vn_100meg_nv")))
    return Small(gm, gm / row["gm_gds"], cgs, cgd, cgg - cgs - cgd, cdd - cgd, thermal, flicker,
                 f"table at vds {nearest:g} V")


def _combined(k, figures, prefix):
    """The tables' capacitances from an operating point's device parameters, summed as the tables sum them."""
    terms = gmid.setup(k.name).parameters
    return {quantity: sum(sign * figures[f"{prefix}_{name}"] for sign, name in parts) for quantity, parts in terms.items()}


def _from_run(k, figures, prefix, kT, noise=None):
    value = _combined(k, figures, prefix)
    cgb = value["cgg"] - value["cgs"] - value["cgd"]
    if noise is None:
        # a switch, off or at zero drain voltage: channel noise 4kT gds
        return Small(value["gm"], value["gds"], value["cgs"], value["cgd"], cgb, value["cdd"] - value["cgd"],
                     4 * kT * value["gds"], 0.0, "operating point")
    thermal, flicker = _spectrum(value["gm"], *noise)
    return Small(value["gm"], value["gds"], value["cgs"], value["cgd"], cgb, value["cdd"] - value["cgd"],
                 thermal, flicker, "probe at the operating point")


def loop_at(k, block, point, figures, view):
    """The constant-gm loop's current at a point: as the operating point reads it, and in the part view moved by
    the body tempco of its resistor, which ngspice drops."""
    measured = abs(figures["mga_id"])
    if view != PART:
        return measured
    models = passives.read(k, point.corner)
    resistor = block.sizes["gm_resistor"]
    return measured * _ohms(models, resistor, point.corner.temp, False) / _ohms(models, resistor, point.corner.temp, True)


def devices(k, block, point, figures, kT, view=NGSPICE):
    """Each device from its gm/Id table at the model's current and the table drain voltage nearer its own; the
    switches and the gain inverter, which carry no bias current, from the operating point; and a device whose
    length the tables don't hold from a probe at its bias."""
    amps = currents(block.sizes, loop_at(k, block, point, figures, view), k, point.tables)
    found = {}
    for name, size, *_ in DEVICES:
        device = block.sizes[size]
        kind = "pfet" if device.model == k.device("pfet")["model"] else "nfet"
        prefix = name.lower()
        if name in figures["probes"]:
            tag = f"probe_{prefix}"
            noise = (figures[f"{tag}_low"] ** 2, figures[f"{tag}_high"] ** 2)
            found[name] = _from_run(k, figures, tag, kT, noise)
        elif name not in amps:
            found[name] = _from_run(k, figures, prefix, kT)
        else:
            found[name] = _from_table(k, kind, point.tables, device, amps[name], figures[f"{prefix}_vds"])
    return found


# passives

def _ohms(models, resistor, temp, body):
    return resistor.segments * models.resistance(resistor.w, resistor.l, temp, body_tempco=body) / resistor.m


def _heads(models, resistor, temp):
    scope, _ = models.device(passives.RESISTOR, w=resistor.w, l=resistor.l)
    return resistor.segments * 2 * scope["rhead"] * models.scale("reshead", temp) / resistor.m


def _farads(models, capacitor):
    return capacitor.m * models.capacitance(capacitor.side, capacitor.side)


def shaper_plan(k, block):
    record = block.trim.record
    return trim.plan(k, block.rh_ohm, block.ch_pf * 1e-12, record["vb2"], record.get("share", 0.0))


def series_at(k, plan, corner):
    """The on-resistance of the NMOS in series with R_H's fixed section at a corner, 0 where there is none."""
    return trim.series_ohms(k, plan.series, corner, plan.vb2) if plan.series else 0.0


def shaper(models, plan, code, temp, body, series=None):
    """R_H at a code, and the conductance whose 4kT is its noise current: the whole network's with the bodies, only
    the heads' and the switches' as ngspice sees it. A switch is taken at its typical on-resistance, and the fixed
    section's series NMOS at series ohms (its typical value where not given); both are noisy in either view."""
    if series is None:
        series = plan.series.ohms_typical if plan.series else 0.0
    if plan.series:
        bleed = plan.series.bleed
        series = plan.series.across(series, _ohms(models, tia.Res(1, bleed.w, bleed.l, bleed.units), temp, body))
    sections = [(plan.fixed, series)] + [(section, switch.ohms_typical)
                                      for bit, (section, switch) in enumerate(zip(plan.resistors, plan.switches))
                                      if code >> bit & 1]
    conductance = noisy = 0.0
    for section, switch in sections:
        unit = tia.Res(1, section.w, section.l, section.units)
        ohms = _ohms(models, unit, temp, body) + switch
        conductance += 1 / ohms
        noisy += (ohms if body else _heads(models, unit, temp) + switch) / ohms ** 2
    return 1 / conductance, noisy


@dataclass(frozen=True)
class Trim:
    """The code chosen at 27 C, R_H C_H's process factor at 27 C, the code's step from the nominal code, R_H's
    temperature factor from 27 C, and tau_H (s), R_H and C_H at the point."""

    code: int
    end: bool
    process: float
    step: float
    heat: float
    tau: float
    ohms: float
    farads: float
    series: float = 0.0


def trimmed(k, block, plan, point, view=PART, code=None):
    """The code nearest the nominal tau_H at 27 C and the nominal supply on the point's passives and devices, and
    tau_H at the point's temperature and supply, the series NMOS taken at each from its own run."""
    body = view == PART
    corner = sim.corner(k, point.corner)
    typical, models = passives.read(k, "tt"), passives.read(k, corner)
    cap = block.sizes["shaper_cap"]
    farads = _farads(models, cap)
    production_series = series_at(k, plan, replace(corner, temp=27, vdd=k.vdd))
    series = series_at(k, plan, corner)
    nominal = shaper(typical, plan, plan.nominal, 27, body, series_at(k, plan, "tt"))[0] * _farads(typical, cap)
    production = [shaper(models, plan, index, 27, body, production_series)[0] * farads
                  for index in range(len(plan.codes))]
    if code is None:
        code = min(range(len(plan.codes)), key=lambda index: abs(math.log(production[index] / nominal)))
    ohms = shaper(models, plan, code, corner.temp, body, series)[0]
    return Trim(code, code in (0, len(plan.codes) - 1), production[plan.nominal] / nominal,
                production[code] / production[plan.nominal], ohms * farads / production[code], ohms * farads, ohms,
                farads, series)


# network

class Network:
    """Conductances, capacitances and transconductances between named nodes; a node outside the list is AC
    ground. Its solutions are per unit current into a node."""

    def __init__(self, nodes):
        self.index = {node: position for position, node in enumerate(nodes)}
        self.g = np.zeros((len(nodes), len(nodes)))
        self.c = np.zeros((len(nodes), len(nodes)))

    def _at(self, node):
        return self.index.get(ALIASES.get(node, node))

    def _two(self, matrix, a, b, value):
        a, b = self._at(a), self._at(b)
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if row is not None and column is not None:
                matrix[row, column] += sign * value

    def conductance(self, a, b, value):
        self._two(self.g, a, b, value)

    def capacitance(self, a, b, value):
        self._two(self.c, a, b, value)

    def transconductance(self, a, b, plus, minus, value):
        """A current value (v(plus) - v(minus)) from a to b through the element."""
        for row, sign in ((self._at(a), 1), (self._at(b), -1)):
            for column, side in ((self._at(plus), 1), (self._at(minus), -1)):
                if row is not None and column is not None:
                    self.g[row, column] += sign * side * value

    def device(self, drain, gate, source, small):
        self.transconductance(drain, source, gate, source, small.gm)
        self.conductance(drain, source, small.gds)
        self.capacitance(gate, source, small.cgs)
        self.capacitance(gate, drain, small.cgd)
        self.capacitance(gate, "VSS", small.cgb)
        self.capacitance(drain, "VSS", small.cdb)
        if self._at(source) is not None:
            self.capacitance(source, "VSS", small.cdb)

    def _solve(self, frequencies, node, transpose):
        vector = np.zeros(len(self.index))
        vector[self.index[node]] = 1
        found = []
        for start in range(0, len(frequencies), CHUNK):
            s = 2j * np.pi * np.asarray(frequencies[start:start + CHUNK])
            matrix = self.g[None] + s[:, None, None] * self.c[None]
            if transpose:
                matrix = np.swapaxes(matrix, 1, 2)
            found.append(np.linalg.solve(matrix, np.broadcast_to(vector, (len(s), len(vector)))[..., None])[..., 0])
        return np.concatenate(found)

    def responses(self, frequencies, node="IN"):
        """Every node's voltage per unit current into node."""
        return self._solve(frequencies, node, False)

    def transimpedances(self, frequencies, output="OUT"):
        """The output's voltage per unit current into each node."""
        return self._solve(frequencies, output, True)

    def voltage(self, solution, node):
        position = self._at(node)
        return np.zeros(len(solution)) if position is None else solution[:, position]


# figures

def integrate(frequencies, density):
    """Integral of a density over the sweep as ngspice integrates each noise source: a power law between points."""
    total = 0.0
    for first, second, low, high in zip(frequencies, frequencies[1:], density, density[1:]):
        low, high = max(low, 1e-38), max(high, 1e-38)
        exponent = math.log(high / low) / math.log(second / first)
        if abs(exponent) < 1e-10:
            total += high * (second - first)
        elif abs(exponent + 1) < 1e-10:
            total += high * second * math.log(second / first)
        else:
            total += high * second * (1 - (first / second) ** (exponent + 1)) / (exponent + 1)
    return total


def upper_3db(frequencies, gain):
    """The -3 dB point above the largest gain below it, as the trim's measurement finds it."""
    top = gain[0]
    for index in range(1, len(gain)):
        if gain[index] > top:
            top = gain[index]
        elif gain[index] < top / math.sqrt(2):
            level = 20 * math.log10(top) - 10 * math.log10(2)
            upper, lower = 20 * math.log10(gain[index - 1]), 20 * math.log10(gain[index])
            share = (upper - level) / (upper - lower)
            return frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** share
    raise ModelError("the gain never falls 3 dB below its largest value in the sweep")


def pulse_spectrum(frequencies, delay, edge, top):
    """Fourier transform of a trapezoid of unit height: a box of the edge over the edge, convolved with a box of
    edge plus top."""
    omega = 2 * np.pi * np.asarray(frequencies)
    wide = edge + top
    return (wide * np.sinc(frequencies * wide) * np.sinc(frequencies * edge)
            * np.exp(-1j * omega * (delay + (edge + wide) / 2)))


def waveform(frequencies, response, shape):
    """The time response (on the STEP grid) to a trapezoid of unit height."""
    return np.fft.irfft(response * pulse_spectrum(frequencies, *shape), SAMPLES) / STEP


def rise_time(times, values, start, stop):
    """10 to 90 % of the peak between start and stop; the response droops, so its peak is its 100 %."""
    inside = (times >= start) & (times <= stop)
    times, values = times[inside], values[inside]
    peak = values.max()

    def crossing(level):
        index = int(np.argmax(values >= level))
        before, after = values[index - 1], values[index]
        return times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])

    return crossing(0.9 * peak) - crossing(0.1 * peak)


@dataclass
class Result:
    point: Point
    view: str
    trim: Trim
    terms: dict
    sources: dict
    noise: float
    peak: float
    bandwidth: float
    shaper_3db: float
    pole_3db: float
    pole_f0: float
    pole_q: float
    a2_gain: float
    input_farads: float
    crossover: float
    gbw: float
    tau_r: float
    rise: float
    density: float
    devices: dict = field(repr=False)
    supply: float = 0.0


def network(k, block, point, figures, view=PART, code=None, plan=None):
    """The small-signal chain at a point, its devices, the trim and the noise sources (name, node, node, white
    A^2/Hz, flicker A^2)."""
    body = view == PART
    temp = point.corner.temp
    kT = BOLTZMANN * (temp + 273.15)
    models = passives.read(k, point.corner)
    sizes = block.sizes
    plan = plan or shaper_plan(k, block)
    chosen = trimmed(k, block, plan, point, view, code)
    found = devices(k, block, point, figures, kT, view)

    chain = Network(NODES)
    sources = []
    for name, _, drain, gate, source in DEVICES:
        chain.device(drain, gate, source, found[name])
        sources.append((name, drain, source, found[name].thermal, found[name].flicker))
    for name, size, a, b in PASSIVES:
        part = sizes[size]
        if isinstance(part, tia.Cap):
            chain.capacitance(a, b, _farads(models, part))
            continue
        ohms = _ohms(models, part, temp, body)
        chain.conductance(a, b, 1 / ohms)
        noisy = ohms if body else _heads(models, part, temp)
        sources.append((name, a, b, 4 * kT * noisy / ohms ** 2, 0.0))
    # a trim bit held low hangs its share of N1's capacitance on VDD through a switch far below its reactance
    for bit in range(BITS):
        if not chosen.code >> bit & 1:
            chain.capacitance("N1", "VSS", _farads(models, sizes["pole_trim"][bit]))
    chain.conductance("SH", "VSS", 1 / chosen.ohms)
    sources.append(("RH", "SH", "VSS", 4 * kT * shaper(models, plan, chosen.code, temp, body, chosen.series)[1], 0.0))
    chain.capacitance("IN", "VSS", block.cp_pf * 1e-12)
    chain.capacitance("OUT", "VSS", LOAD)
    return chain, found, chosen, sources


def evaluate(k, point, figures, view=PART, code=None, plan=None):
    """Every figure of the model at one point."""
    block = tia.ctia(k)
    chain, found, chosen, sources = network(k, block, point, figures, view, code, plan)
    models = passives.read(k, point.corner)
    temp = point.corner.temp

    # noise, each source integrated on its own
    transfer = chain.transimpedances(NOISE_GRID)
    powers = {}
    for name, a, b, white, flicker in sources:
        gain = np.abs(chain.voltage(transfer, a) - chain.voltage(transfer, b)) ** 2
        powers[f"{name}.thermal"] = integrate(NOISE_GRID, white * gain)
        powers[f"{name}.flicker"] = integrate(NOISE_GRID, flicker / NOISE_GRID * gain) if flicker else 0.0
    total = math.sqrt(sum(powers.values()))

    # pulse responses
    frequencies = np.fft.rfftfreq(SAMPLES, STEP)
    forward = chain.responses(frequencies)
    times = np.arange(SAMPLES) * STEP
    out = waveform(frequencies, chain.voltage(forward, "OUT"), PULSE)
    out -= out[int(round((PULSE[0] - 100e-12) / STEP))]
    window = (times >= PULSE[0]) & (times <= 30e-9)
    peak = float(out[window].max())
    pre = -waveform(frequencies, chain.voltage(forward, "PRE"), CHARGE)
    pre -= pre[int(round(CHARGE[0] / STEP))]
    rise = rise_time(times, pre, CHARGE[0], CHARGE[0] + SETTLED)

    # bandwidth, and the blocks of the chain
    ac = chain.responses(AC_GRID)
    pre_ac, sh_ac, out_ac = (chain.voltage(ac, node) for node in ("PRE", "SH", "OUT"))
    bandwidth = upper_3db(AC_GRID, np.abs(out_ac))
    shaper_3db = upper_3db(AC_GRID, np.abs(sh_ac))
    pole_3db = upper_3db(AC_GRID, np.abs(out_ac / sh_ac))
    a2_gain = float(np.abs(out_ac / sh_ac)[0])

    # the pole pair's own f0 and Q from its two nodes' totals, MO2 driven from N1 through CO3's share of its gate
    n1, output = chain.index["N1"], chain.index["OUT"]
    feedback = 1 / _ohms(models, block.sizes["buffer_feedback"], temp, view == PART)
    g11, g22, c11, c22 = chain.g[n1, n1], chain.g[output, output], chain.c[n1, n1], chain.c[output, output]
    push = _farads(models, block.sizes["push_cap"])
    pull = found["MO2"]
    gm = found["MO1"].gm + pull.gm * push / (push + pull.cgs + pull.cgd + pull.cgb)
    omega = math.sqrt((g11 * g22 + feedback * (gm - feedback)) / (c11 * c22))
    quality = omega * c11 * c22 / (c11 * g22 + c22 * g11)

    # input capacitance and the loop, from the closed loop: T = -Z_pre Y_F / (1 + Z_pre Y_F)
    unit = _farads(models, block.sizes["feedback_unit"])
    conductance = 1 / _ohms(models, block.sizes["feedback_resistor"], temp, view == PART)
    omega_ac = 2 * np.pi * AC_GRID
    admittance = conductance + 1j * omega_ac * unit
    in_ac = chain.voltage(ac, "IN")
    amplifier = (1 - (in_ac - pre_ac) * admittance) / in_ac
    at = int(np.argmin(np.abs(AC_GRID - 1e8)))
    input_farads = unit + float(np.imag(amplifier[at]) / omega_ac[at])
    loop = -pre_ac * admittance / (1 + pre_ac * admittance)
    above = np.flatnonzero(np.abs(loop) < 1)
    if not len(above) or above[0] == 0:
        raise ModelError(f"the preamplifier's loop gain never crosses 1 in the sweep at {point.name}")
    index = above[0]
    share = math.log(abs(loop[index - 1])) / math.log(abs(loop[index - 1]) / abs(loop[index]))
    crossover = AC_GRID[index - 1] * (AC_GRID[index] / AC_GRID[index - 1]) ** share
    gbw = crossover * input_farads / unit

    # eq. (2) of "A High-Sensitivity and Low-Walk Error LADAR Receiver for Military Application" (Section II-A),
    # its C_P read as the whole input capacitance, as its closed-loop derivation implies, and GBW in rad/s as C_O / g_m
    tau_r = (input_farads / unit) / (2 * math.pi * gbw)

    # the input pair's voltage noise at 100 MHz, the PMOS's gate reached through CC1
    pg = chain.voltage(ac, "PG")[at] / in_ac[at]
    pair = found["MN1"].thermal + found["MP1"].thermal + (found["MN1"].flicker + found["MP1"].flicker) / 1e8
    density = math.sqrt(pair) / abs(found["MN1"].gm + found["MP1"].gm * pg)

    terms = {label: math.sqrt(sum(value for key, value in powers.items()
                                  if any(key == name or key.startswith(name + ".") for name in names)))
             for label, names in TERMS}
    return Result(point, view, chosen, terms, powers, total, peak, bandwidth, shaper_3db, pole_3db,
                  omega / (2 * math.pi), quality, a2_gain, input_farads, crossover, gbw, tau_r, rise, density, found,
                  sum(branches(block.sizes, loop_at(k, block, point, figures, view), k, point.tables).values()))


def headroom(figures):
    """V_DS and V_DSAT of each device, from the operating point."""
    return {name: (abs(figures[f"{name.lower()}_vds"]), abs(figures[f"{name.lower()}_vdsat"])) for name in HEADROOM}


def swings(figures):
    """How far PRE can fall before MN3 leaves saturation, and OUT rise before MO2 does (V)."""
    return (figures["v_pre"] - abs(figures["mn3_vdsat"]),
            figures["v_vdd"] - figures["v_out"] - abs(figures["mo2_vdsat"]))


def measured_branches(figures):
    return {label: abs(figures[f"{device.lower()}_id"]) for label, device in BRANCHES}


# report

def _per_na(result, value):
    return value / (result.peak * 1e-9)


def misses(result, wanted, supply=None):
    """What misses its margin at a point, each as (row, reason)."""
    found = []
    noise = _per_na(result, result.noise)
    if noise > wanted["noise"]:
        ranked = sorted(result.terms, key=result.terms.get, reverse=True)[:2]
        found.append(("noise", f"{noise:.1f} nA, largest terms "
                      + " and ".join(f"{term} ({_per_na(result, result.terms[term]):.1f} nA)" for term in ranked)))
    if result.bandwidth / 1e6 < wanted["bandwidth"]:
        block = "the pole pair" if result.pole_3db < result.shaper_3db else "the shaper and preamplifier"
        found.append(("bandwidth", f"{result.bandwidth / 1e6:.1f} MHz, set by {block} (SH to OUT "
                      f"{result.pole_3db / 1e6:.0f} MHz, IN to SH {result.shaper_3db / 1e6:.0f} MHz)"))
    if result.trim.end:
        found.append(("trim", f"the search ends on code {result.trim.code}"))
    if not 15 <= result.peak / 1e3 <= 40:
        found.append(("transimpedance", f"{result.peak / 1e3:.1f} kOhm, outside 15 to 40"))
    if supply is not None and supply * 1e3 > wanted["supply"]:
        found.append(("supply", f"{supply * 1e3:.3f} mA"))
    return found


def table(result, bench, wanted, supply=None):
    point, chosen = result.point, result.trim
    lines = [f"{point.name} ({point.corner}): trim code {chosen.code}, x {chosen.process:.3f} process, "
             f"x {chosen.step:.3f} code, x {chosen.heat:.3f} temperature, tau_H {chosen.tau * 1e9:.3f} ns",
             f"  {'figure':<32}{'model':>11}  {'wanted':<14}margin"]

    def row(label, value, target="", margin=""):
        lines.append(f"  {label:<32}{value:>11}  {target:<14}{margin}".rstrip())

    noise, bandwidth = _per_na(result, result.noise), result.bandwidth / 1e6
    row("noise (nA)", f"{noise:.1f}", f"at most {wanted['noise']:.3g}", f"{wanted['noise'] - noise:+.1f}")
    row("noise as ngspice reads it (nA)", f"{_per_na(bench, bench.noise):.1f}")
    row("bandwidth (MHz)", f"{bandwidth:.1f}", f"at least {wanted['bandwidth']:.3g}",
        f"{bandwidth - wanted['bandwidth']:+.1f}")
    row("transimpedance (kOhm)", f"{result.peak / 1e3:.1f}", "15 to 40")
    if supply is not None:
        row("supply (mA), model (op)", f"{result.supply * 1e3:.3f}", f"at most {wanted['supply']:.3g}",
            f"{wanted['supply'] - result.supply * 1e3:+.3f} ({supply * 1e3:.3f})")
    row("IN to SH, SH to OUT -3 dB (MHz)", f"{result.shaper_3db / 1e6:.0f}, {result.pole_3db / 1e6:.0f}")
    row("pole pair f0 (MHz), Q", f"{result.pole_f0 / 1e6:.0f}, {result.pole_q:.2f}")
    row("SH to OUT gain", f"{result.a2_gain:.2f}")
    row("C_T (pF)", f"{result.input_farads * 1e12:.2f}")
    row("e_n at 100 MHz (nV/rtHz)", f"{result.density * 1e9:.2f}")
    row("GBW (GHz)", f"{result.gbw / 1e9:.2f}")
    row("tau_r, eq. (2) (ns)", f"{result.tau_r * 1e9:.3f}")
    row("PRE 10-90 % rise (ns)", f"{result.rise * 1e9:.3f}")
    lines.append(f"  {'noise term (nA)':<32}{'part':>11}  ngspice")
    for label in result.terms:
        row(label, f"{_per_na(result, result.terms[label]):.2f}", f"{_per_na(bench, bench.terms[label]):.2f}")
    for what, reason in misses(result, wanted, supply):
        lines.append(f"  misses {what}: {reason}")
    return "\n".join(lines)


def report(k, work=None, figures=None):
    """The tables at every point, the supply branches and the headroom."""
    wanted = limits(k)
    block = tia.ctia(k)
    plan = shaper_plan(k, block)
    figures = figures or operating_points(k, work)
    found = points(k)
    names = [point.name for point in found]
    lines = [f"ctia sizing model on {k.name}, with the resistor bodies' tempco and thermal noise that ngspice drops",
             f"tau_H trimmed at 27 C over x {plan.codes[-1] / plan.codes[plan.nominal]:.3f} to "
             f"x {plan.codes[0] / plan.codes[plan.nominal]:.3f}, steps of at most {100 * (plan.worst_step - 1):.1f} %, "
             f"within {100 * plan.worst_quantisation:.1f} % of the target after the nearest code"]
    summary = []
    for point in found:
        result = evaluate(k, point, figures[point.name], PART, plan=plan)
        if point is found[0]:
            sources = {}
            for name, small in result.devices.items():
                sources.setdefault(small.source.split(" at ")[0], []).append(name)
            lines += [f"devices from the {source}: {', '.join(names_in)}" for source, names_in in sources.items()]
            lines.append("")
        bench = evaluate(k, point, figures[point.name], NGSPICE, plan=plan)
        supply = figures[point.name]["idd"] if point.name == "ff_cold" else None
        lines += [table(result, bench, wanted, supply), ""]
        summary += [f"{point.name}: {what}" for what, _ in misses(result, wanted, supply)]

    model = branches(block.sizes, abs(figures[found[0].name]["mga_id"]), k)
    measured = {name: measured_branches(figures[name]) for name in names}
    lines.append(f"{'supply branch (uA)':<20}{'model':>8}" + "".join(f"{name:>17}" for name in names))
    for label in model:
        lines.append(f"{label:<20}{model[label] * 1e6:>8.1f}"
                     + "".join(f"{measured[name][label] * 1e6:>17.1f}" for name in names))
    lines.append(f"{'total (mA)':<20}{sum(model.values()) * 1e3:>8.3f}"
                 + "".join(f"{figures[name]['idd'] * 1e3:>17.3f}" for name in names))
    lines += ["", f"{'V_DS / V_DSAT (mV)':<28}" + "".join(f"{name:>17}" for name in names)]
    spare = {name: headroom(figures[name]) for name in names}
    for device in HEADROOM:
        lines.append(f"{device:<28}" + "".join(
            f"{f'{spare[name][device][0] * 1e3:.0f} / {spare[name][device][1] * 1e3:.0f}':>17}" for name in names))
    for index, label in enumerate(("PRE down to MN3's V_DSAT", "OUT up to MO2's V_DSAT")):
        lines.append(f"{label:<28}" + "".join(f"{swings(figures[name])[index] * 1e3:>17.0f}" for name in names))
    lines += ["", "misses: " + ("; ".join(summary) if summary else "none")]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m coqline.sizing.ctia",
                                     description="the ctia's sizing model at the CI corners and the crossings")
    parser.add_argument("--kit", required=True, choices=list(coqline.KITS))
    parser.add_argument("--work", help="folder for the operating-point runs (a new temporary folder if not given)")
    parser.add_argument("--other-kit", choices=["ihp-sg13g2"],
                        help="print the back end of --kit's sizes on this kit instead, from its gm/Id tables")
    options = parser.parse_args(arguments)

    # imported here because backend imports this module, which may be running as __main__
    from coqline.sizing import backend

    try:
        if options.other_kit:
            print(backend.report(coqline.kit(options.other_kit), coqline.kit(options.kit)))
            return
        print(report(coqline.kit(options.kit), options.work))
    except (coqline.KitError, RequestError, ModelError, backend.BackendError, gmid.TableError,
            sim.SimulationError) as error:
        parser.exit(2, f"python -m coqline.sizing.ctia: {error}\n")


if __name__ == "__main__":
    main()

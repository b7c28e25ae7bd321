import ast
import inspect
import math
import re
import textwrap
import tomllib
from dataclasses import dataclass, field, replace

import numpy as np

import coqline
from coqline import sim
from coqline.blocks import tia
from coqline.sizing import ctia, gmid, passives
from coqline.sizing.ctia import (AC_GRID, BOLTZMANN, LOAD, MARGIN, NOISE_GRID, PULSE, ROOT, SAMPLES, STEP,
                                 ModelError, Network, _from_table, _table, integrate, ratio, upper_3db, waveform)

KIT = "ihp-sg13g2"
SOURCE = "sky130A"
NODES = ("SH", "TA", "D1", "N1", "OUT", "PO")

# the back end's devices and passives as the sky130A model connects them; VB2 is VSS, and GT and PB are filtered
# bias lines, so AC ground
DEVICES = tuple(row for row in ctia.DEVICES if row[0] in ("MA1", "MA2", "MAT", "MAL1", "MAL2", "MO1", "MO2"))
PASSIVES = tuple(row for row in ctia.PASSIVES if row[0] in ("RO", "RO3", "CO1", "CO2", "CO3"))
TERMS = (
    ("a2 pair", ("MA1", "MA2")),
    ("a2 loads", ("MAL1", "MAL2")),
    ("a2 tail", ("MAT",)),
    ("pole pair", ("MO1", "MO2", "RO", "RO3")),
)
MACRO = re.compile(r"\{\{ (?:mos|cap|res)\('(\w+)', ((?:'\w+', )+)s\.(\w+)\) \}\}")

# rhigh's temperature coefficient, which is what the trim leaves of tau_H's spread once it has set the code at 27 C
HEAT = -0.23e-2

# the ihp-sg13g2 core from the transistor-level run with an ideal back end: its noise at tt and at slow devices
# and 85 C, and its current with the stack replica at ff, -40 C, 1.32 V; the run has no noise figure at ff_cold,
# so tt's stands in there
CORE_NOISE = {"tt": 24.4e-9, "ss_hot": 29.9e-9, "ff_cold": 24.4e-9}
CORE_SUPPLY = 3.11e-3
TRANSIMPEDANCE = (15e3, 40e3)


class BackendError(ModelError):
    pass


@dataclass
class Part:
    """One back-end device on ihp-sg13g2: its kind, current (A), sky130A length and gm/Id, and the length and width
    (um) drawn on ihp-sg13g2."""

    kind: str
    amps: float
    source_l: float
    gm_id: float
    l: float
    w: float


@dataclass
class Result:
    corner: str
    terms: dict
    noise: float
    peak: float
    a2_gain: float
    pole_3db: float
    bandwidth: float
    heat: float
    sh_farads: float
    drains: dict
    sources: dict = field(repr=False)
    shaping: np.ndarray = field(repr=False)
    devices: dict = field(repr=False)


def currents(overrides=None):
    """The currents of tia.default_sizes. It keeps them to itself, so they are read from its source, which follows
    every change made there."""
    tree = ast.parse(textwrap.dedent(inspect.getsource(tia.default_sizes)))
    for node in ast.walk(tree):
        if (isinstance(node, ast.Assign) and [getattr(target, "id", None) for target in node.targets] == ["amps"]
                and isinstance(node.value, ast.Call) and getattr(node.value.func, "id", None) == "dict"):
            try:
                found = {word.arg: ast.literal_eval(word.value) for word in node.value.keywords}
            except ValueError:
                break
            found.update(overrides or {})
            return found
    raise BackendError("tia.default_sizes no longer sets its currents as amps = dict(name=number, ...)")


def device_amps(amps):
    half = amps["a2"] / 2
    found = {"MA1": half, "MA2": half, "MAL1": half, "MAL2": half, "MAT": amps["a2"], "MO1": amps["buffer"],
             "MO2": amps["buffer"]}
    return {name: value for name, value in found.items() if value > 0}


def supply(amps, nominal, sizes):
    """The back end's branches from VDD: A2's tail, the pole-pair stage, and the gm loop's two branches, each at
    the unit current that the sizes' tail mirrors."""
    unit = nominal["a2"] / ratio(sizes["a2_tail"], sizes["gm_unit"])
    return {"a2 tail": amps["a2"], "pole-pair stage": amps["buffer"], "gm bias": 2 * unit}


def check_template():
    """The template's back end must still be the one modelled here."""
    found = {match[1]: (tuple(re.findall(r"'(\w+)'", match[2])), match[3])
             for match in MACRO.finditer(tia.TEMPLATE.read_text())}
    for name, size, *nodes in DEVICES + PASSIVES:
        if name not in found or found[name][1] != size or found[name][0][:len(nodes)] != tuple(nodes):
            raise BackendError(f"the template's {name} is {found.get(name)}, not {size} on {', '.join(nodes)}, "
                               "so the back-end model needs updating")


def _nearest(values, value):
    return min(values, key=lambda candidate: abs(candidate - value))


def _column(kit_name, kind, column):
    return sorted({row[column] for row in gmid.table(kit_name, kind, "tt")})


def _drains(supply_volts, pair, load, output):
    """|V_DS| of each device from the V_GS of the pair, the load and the output NMOS, with SH and VB2 at VSS and OUT
    at N1's level, since RO carries no DC current."""
    return {"MA1": pair - load, "MA2": pair - output, "MAT": supply_volts - pair,
            "MAL1": load, "MAL2": output, "MO1": output, "MO2": supply_volts - output}


def _levels(row, supply_volts):
    """The drain voltages, from rows looked up first at the highest table drain and then at the nearest."""
    drains = {}
    for _ in range(2):
        gates = [row(name, drains.get(name, math.inf))["vgs_v"] for name in ("MA1", "MAL1", "MO1")]
        drains = _drains(supply_volts, *gates)
    return drains


def parts(source, sizes, amps):
    """Each device at its sky130A current and gm/Id, at the ihp-sg13g2 length nearest its own and the width that
    the ihp-sg13g2 table's current density gives at tt. Devices of one size keep one width, taken at the first of
    them (the diode of a mirror)."""
    flowing = device_amps(amps)
    chosen = {name: size for name, size, *_ in DEVICES if name in flowing}
    kinds = {name: gmid.kind_of(SOURCE, sizes[size].model) for name, size in chosen.items()}
    first = {}
    for name, size in chosen.items():
        first.setdefault(size, name)

    def sky_row(name, vds):
        device, kind = sizes[chosen[name]], kinds[name]
        drain = _nearest(_column(SOURCE, kind, "vds_v"), vds)
        length = _nearest(_column(SOURCE, kind, "l_um"), device.l)
        return _table(source, kind, "tt", length, drain, flowing[name] / (device.w * device.m) * 1e6)

    drains = _levels(sky_row, sim.corner(source, "tt").vdd)
    ratios = {size: sky_row(name, drains[name])["gm_id"] for size, name in first.items()}
    lengths = {size: _nearest(_column(KIT, kinds[name], "l_um"), sizes[size].l) for size, name in first.items()}

    def ihp_row(name, vds):
        size = chosen[name]
        drain = _nearest(_column(KIT, kinds[name], "vds_v"), vds)
        return gmid.lookup(KIT, kinds[name], "tt", lengths[size], ratios[size], drain)

    drains = _levels(ihp_row, gmid.setup(KIT).corners["tt"][2])
    widths = {size: flowing[name] * 1e6 / ihp_row(name, drains[name])["id_ua_um"] for size, name in first.items()}
    return {name: Part(kinds[name], flowing[name], sizes[size].l, ratios[size], lengths[size], widths[size])
            for name, size in chosen.items()}


def smalls(k, found, corner):
    """Small-signal parameters at a corner from the ihp-sg13g2 tables, and the drain voltages used."""
    models = {kind: k.device(kind)["model"] for kind in gmid.KINDS}

    def row(name, vds):
        part = found[name]
        drain = _nearest(_column(KIT, part.kind, "vds_v"), vds)
        return _table(k, part.kind, corner, part.l, drain, part.amps / part.w * 1e6)

    drains = _levels(row, sim.corner(k, corner).vdd)
    return {name: _from_table(k, part.kind, corner, tia.Mos(models[part.kind], part.w, part.l), part.amps,
                              drains[name])
            for name, part in found.items()}, drains


def _front(frequencies, feedback_farads, feedback_ohms, shaper_farads):
    """Current into SH per unit input current: PRE = -I (R_F || C_F) drives C_H, whose far side is SH."""
    s = 2j * np.pi * np.asarray(frequencies)
    return -s * shaper_farads / (1 / feedback_ohms + s * feedback_farads)


def evaluate(k, found, sizes, front, corner):
    """The back end's noise terms (A rms at the input), the pulse's peak (V/A) and the chain's figures at a corner."""
    feedback_farads, feedback_ohms, shaper_farads, shaper_ohms = front
    temp = sim.corner(k, corner).temp
    kT = BOLTZMANN * (temp + 273.15)
    heat = 1 + HEAT * (temp - 27)
    devices, drains = smalls(k, found, corner)

    chain = Network(NODES)
    sources = []
    for name, _, drain, gate, source in DEVICES:
        if name in devices:
            chain.device(drain, gate, source, devices[name])
            sources.append((name, drain, source, devices[name].thermal, devices[name].flicker))
    for name, size, a, b in PASSIVES:
        part = sizes[size]
        if isinstance(part, tia.Cap):
            chain.capacitance(a, b, part.farads)
        else:
            chain.conductance(a, b, 1 / part.ohms)
            sources.append((name, a, b, 4 * kT / part.ohms, 0.0))

    # PRE is an ideal source, so C_H loads SH to ground
    chain.capacitance("SH", "VSS", shaper_farads)
    chain.conductance("SH", "VSS", 1 / (shaper_ohms * heat))
    chain.capacitance("OUT", "VSS", LOAD)

    # noise, each source on its own
    transfer = chain.transimpedances(NOISE_GRID)
    powers = {}
    for name, a, b, white, flicker in sources:
        gain = np.abs(chain.voltage(transfer, a) - chain.voltage(transfer, b)) ** 2
        powers[name] = integrate(NOISE_GRID, white * gain)
        if flicker:
            powers[name] += integrate(NOISE_GRID, flicker / NOISE_GRID * gain)

    # the 5 ns pulse's peak at OUT
    frequencies = np.fft.rfftfreq(SAMPLES, STEP)
    forward = chain.voltage(chain.responses(frequencies, "SH"), "OUT")
    out = waveform(frequencies, forward * _front(frequencies, *front[:3]), PULSE)
    out -= out[int(round((PULSE[0] - 100e-12) / STEP))]
    times = np.arange(SAMPLES) * STEP
    peak = float(out[(times >= PULSE[0]) & (times <= 30e-9)].max())

    terms = {label: math.sqrt(sum(powers.get(name, 0.0) for name in names)) / peak for label, names in TERMS}
    ac, shaping = (chain.responses(grid, "SH") for grid in (AC_GRID, NOISE_GRID))
    gain = np.abs(chain.voltage(ac, "OUT") / chain.voltage(ac, "SH"))

    # SH's whole capacitance, C_H's and the pair's, from its admittance at 100 MHz
    at = int(np.argmin(np.abs(AC_GRID - 1e8)))
    sh_farads = float(np.imag(1 / chain.voltage(ac, "SH")[at]) / (2 * np.pi * AC_GRID[at]))
    return Result(corner, terms, math.sqrt(sum(powers.values())) / peak, peak, float(gain[0]),
                  upper_3db(AC_GRID, gain),
                  upper_3db(AC_GRID, np.abs(chain.voltage(ac, "OUT") * _front(AC_GRID, *front[:3]))), heat,
                  sh_farads, drains, {name: math.sqrt(power) / peak for name, power in powers.items()},
                  np.abs(chain.voltage(shaping, "OUT") / chain.voltage(shaping, "SH")), devices)


def limits(k):
    """The noise, supply and bandwidth rows of the kit's ctia limits, in A, A and Hz."""
    path = ROOT / "signoff" / f"ctia_{k.family}.limits.toml"
    try:
        rows = {row["name"]: row for row in tomllib.loads(path.read_text())["spec"]}
        return {"noise": rows["noise_input_referred"]["max"] * 1e-9, "supply": rows["supply_current"]["max"] * 1e-3,
                "bandwidth": rows["bandwidth_high_gain"]["min"] * 1e6}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise BackendError(f"the ctia limits {path} can't be read ({error})") from None


def _sh_pole(result, front):
    return 1 / (2 * math.pi * front[3] * result.heat * result.sh_farads)


def headroom(result, found):
    """The pair's estimated V_SD less its V_DSAT, taken as 2 / (gm/Id), at a corner (V)."""
    return min(result.drains[name] - 2 * found[name].amps / result.devices[name].gm for name in ("MA1", "MA2"))


def model(k, source=None, overrides=None):
    """The back end on k at every CI corner: the sizes, the devices, the results, the supply branches and the front
    end. overrides changes currents of tia.default_sizes, and each device keeps the gm/Id of the unchanged sizes, so
    its width follows its current; a changed ro scales RO."""
    if k.name != KIT:
        raise BackendError(f"the back-end model is for {KIT}, not {k.name}")
    source = source or coqline.kit(SOURCE)
    if source.name != SOURCE:
        raise BackendError(f"the back end's sizes come from {SOURCE}, not {source.name}")
    check_template()
    nominal, amps = currents(), currents(overrides)
    block = inspect.signature(tia.ctia).parameters
    cf, ratio_units, ch, rh = (block[name].default for name in ("cf_ff", "ratio", "ch_pf", "rh_ohm"))
    try:
        sizes = tia.default_sizes(source, passives.read(source, "tt"), cf, ratio_units, ch)
        found = parts(source, sizes, nominal)
        flowing, before = device_amps(amps), device_amps(nominal)
        found = {name: replace(part, amps=flowing[name], w=part.w * flowing[name] / before[name])
                 for name, part in found.items() if name in flowing}
        feedback = sizes["buffer_feedback"]
        sizes["buffer_feedback"] = replace(feedback, ohms=feedback.ohms * amps["ro"] / nominal["ro"])
        front = (cf * 1e-15, sizes["feedback_resistor"].ohms, ch * 1e-12, rh)
        results = {corner: evaluate(k, found, sizes, front, corner) for corner in gmid.CORNERS}
    except (gmid.TableError, ModelError) as error:
        raise BackendError(f"the {KIT} back end can't be modelled: {error}") from None
    return sizes, found, results, supply(amps, nominal, sizes), front


def verdict(k, results, found, branches, front, overrides=None):
    """Whether the form fits the rows, and if not what must differ."""
    rows = limits(k)
    totals = {corner: math.hypot(CORE_NOISE[corner], result.noise) for corner, result in results.items()}
    worst = max(totals, key=totals.get)
    drawn = CORE_SUPPLY + sum(branches.values())
    amps = currents(overrides)
    if totals[worst] <= rows["noise"] and drawn <= rows["supply"]:
        sentences = [f"The form fits {KIT} at these currents, with at worst {totals[worst] * 1e9:.1f} nA at "
                     f"{worst} and {drawn * 1e3:.2f} mA."]
    else:
        misses = []
        if totals[worst] > rows["noise"]:
            misses.append(f"{totals[worst] * 1e9:.1f} nA at {worst} against {rows['noise'] * 1e9:.0f}")
        if drawn > rows["supply"]:
            misses.append(f"{drawn * 1e3:.2f} mA against {rows['supply'] * 1e3:.0f}")
        allowed = math.sqrt(max(0.0, rows["noise"] ** 2 - CORE_NOISE[worst] ** 2))
        largest = sorted(results[worst].terms, key=results[worst].terms.get, reverse=True)[:2]
        sentences = [f"The form does not fit {KIT} at these currents ({' and '.join(misses)}).",
                     f"At {worst} the core leaves the back end {allowed * 1e9:.1f} nA, and it adds "
                     f"{results[worst].noise * 1e9:.1f} nA, most of it in the {' and the '.join(largest)}."]
        room = rows["supply"] - CORE_SUPPLY - branches["pole-pair stage"] - branches["gm bias"]
        if room <= 0:
            sentences.append("The supply leaves A2 no current at all, so the core's current and its noise at "
                             f"{worst} must come down before any back end of this form fits.")
        else:
            # RO scaled against A2's current, so that gm x RO and the transimpedance stay put
            changed = {**(overrides or {}), "a2": room, "ro": amps["ro"] * amps["a2"] / room}
            fewer = model(k, overrides=changed)[2]
            reduced = math.hypot(CORE_NOISE[worst], fewer[worst].noise)
            if reduced <= rows["noise"]:
                sentences.append(f"A2 at {room * 1e3:.2f} mA, all that the supply leaves it, with RO at "
                                 f"{changed['ro'] / 1e3:.2f} kOhm, reads {reduced * 1e9:.1f} nA, so the form fits "
                                 "with A2's current set for this kit.")
            else:
                sentences.append(f"The supply leaves A2 at most {room * 1e3:.2f} mA (it has "
                                 f"{amps['a2'] * 1e3:.2f}), where with RO at {changed['ro'] / 1e3:.2f} kOhm to keep "
                                 f"the transimpedance the sum reads {reduced * 1e9:.1f} nA at {worst}, so A2's "
                                 "current can't close the noise row: the core must be quieter there (more input gm, "
                                 "a pole pair that tracks temperature) or the row stays pending with its analysis, "
                                 f"and the back end's current must fit under {rows['supply'] * 1e3:.0f} mA with the "
                                 "core's.")
    tight = {corner: headroom(result, found) for corner, result in results.items()}
    if min(tight.values()) < 0:
        corner = min(tight, key=tight.get)
        sentences.append(f"With VB2 at VSS the pair's V_SD, its V_SG less the loads' V_GS, falls "
                         f"{-tight[corner] * 1e3:.0f} mV short of its V_DSAT at {corner}, so on {KIT} the loads "
                         "must run at a lower V_GS (a higher gm/Id, which raises their noise) or VB2 must sit that "
                         "far above VSS, within what the trim's NMOS switches allow.")
    slow = min(results, key=lambda corner: results[corner].bandwidth)
    if results[slow].bandwidth < rows["bandwidth"]:
        result = results[slow]
        sentences.append(f"With an ideal front end the chain reads {result.bandwidth / 1e6:.0f} MHz at {slow} "
                         f"against {rows['bandwidth'] / 1e6:.0f}: the pair's gate adds "
                         f"{(result.sh_farads - front[2]) * 1e12:.2f} pF to C_H at SH, which puts SH's pole at "
                         f"{_sh_pole(result, front) / 1e6:.0f} MHz beside the pole pair's "
                         f"{result.pole_3db / 1e6:.0f} MHz, so R_H must be set with the pair's gate counted and the "
                         "pole pair made faster.")
    least, most = TRANSIMPEDANCE
    low = [corner for corner, result in results.items() if not least <= result.peak <= most]
    if low:
        sentences.append(f"The transimpedance leaves {least / 1e3:.0f} to {most / 1e3:.0f} kOhm at "
                         f"{' and '.join(low)} with A2's current held fixed here, so the gm loop's share of the tail, "
                         "which rises as T/R, or RO following the trim code must hold gm x RO there.")
    return " ".join(sentences)


def report(k, source=None, overrides=None):
    """The back end's noise terms and current on ihp-sg13g2 at each CI corner beside the core's figures."""
    sizes, found, results, branches, front = model(k, source, overrides)
    amps = currents(overrides)
    rows = limits(k)
    noise_row, supply_row = rows["noise"], rows["supply"]
    corners = list(results)
    feedback_farads, feedback_ohms, shaper_farads, shaper_ohms = front
    lines = [f"{KIT} back end in the form and at the currents of the {SOURCE} sizes: A2 {amps['a2'] * 1e3:.3f} mA "
             f"from the gm loop, pole-pair stage {amps['buffer'] * 1e3:.3f} mA",
             f"RO {sizes['buffer_feedback'].ohms / 1e3:.3g} kOhm, RO3 {sizes['push_bias'].ohms / 1e3:.3g} kOhm, "
             f"CO1 {sizes['pole_cap'].farads * 1e12:.3g} pF, CO2 {sizes['output_cap'].farads * 1e12:.3g} pF and "
             f"CO3 {sizes['push_cap'].farads * 1e12:.3g} pF as the sky130A sizes give them, ideal in place of rhigh "
             "and cap_cmim, the resistors with their thermal noise",
             f"ideal, noiseless front end: PRE = -I (R_F || C_F) with C_F {feedback_farads * 1e15:.0f} fF and R_F "
             f"{feedback_ohms / 1e6:.3g} MOhm, into C_H {shaper_farads * 1e12:.3g} pF and R_H {shaper_ohms:.0f} Ohm "
             f"to VB2, R_H scaled by rhigh's {100 * HEAT:.2f} %/K from 27 C as the trim leaves it",
             "",
             f"{'device':<8}{'size':<12}{'uA':>8}{'sky130A l':>11}{'gm/Id':>8}{'l':>7}{'w (um)':>9}"]
    names = {name: size for name, size, *_ in DEVICES}
    for name, part in found.items():
        lines.append(f"{name:<8}{names[name]:<12}{part.amps * 1e6:>8.1f}{part.source_l:>11g}{part.gm_id:>8.2f}"
                     f"{part.l:>7g}{part.w:>9.1f}")

    lines += ["", f"{'figure':<32}" + "".join(f"{corner:>10}" for corner in corners) + "  row"]

    def row(label, values, wanted=""):
        lines.append(f"{label:<32}" + "".join(f"{value:>10}" for value in values) + (f"  {wanted}" if wanted else ""))

    for label, _ in TERMS:
        row(f"{label} (nA)", [f"{results[corner].terms[label] * 1e9:.2f}" for corner in corners])
    row("back end (nA)", [f"{results[corner].noise * 1e9:.2f}" for corner in corners])
    row("core, ideal back end (nA)", [f"{CORE_NOISE[corner] * 1e9:.1f}" for corner in corners])
    totals = [math.hypot(CORE_NOISE[corner], results[corner].noise) for corner in corners]
    row("core and back end (nA)", [f"{value * 1e9:.1f}" for value in totals],
        f"at most {noise_row * 1e9:.0f} ({noise_row * (1 - MARGIN) * 1e9:.0f} with margin)")
    row("room for the back end (nA)",
        [f"{math.sqrt(max(0.0, noise_row ** 2 - CORE_NOISE[corner] ** 2)) * 1e9:.1f}" for corner in corners])
    drawn = sum(branches.values())
    row("back end (mA)", [f"{drawn * 1e3:.3f}"] * len(corners))
    row("core and back end (mA)", [f"{(CORE_SUPPLY + drawn) * 1e3:.3f}"] * len(corners),
        f"at most {supply_row * 1e3:.0f} ({supply_row * (1 - MARGIN) * 1e3:.1f} with margin)")
    row("transimpedance (kOhm)", [f"{results[corner].peak / 1e3:.1f}" for corner in corners],
        " to ".join(f"{value / 1e3:.0f}" for value in TRANSIMPEDANCE))
    row("SH capacitance (pF)", [f"{results[corner].sh_farads * 1e12:.2f}" for corner in corners])
    row("SH pole (MHz)", [f"{_sh_pole(results[corner], front) / 1e6:.0f}" for corner in corners])
    row("SH to OUT gain", [f"{results[corner].a2_gain:.2f}" for corner in corners])
    row("SH to OUT -3 dB (MHz)", [f"{results[corner].pole_3db / 1e6:.0f}" for corner in corners])
    row("IN to OUT -3 dB (MHz)", [f"{results[corner].bandwidth / 1e6:.0f}" for corner in corners],
        f"at least {rows['bandwidth'] / 1e6:.0f}")
    row("R_H temperature factor", [f"{results[corner].heat:.3f}" for corner in corners])
    for name in ("MA1", "MA2", "MAT", "MAL1", "MO1", "MO2"):
        row(f"{name} V_DS estimate (mV)", [f"{results[corner].drains[name] * 1e3:.0f}" for corner in corners])
    row("pair V_SD over V_DSAT (mV)", [f"{headroom(results[corner], found) * 1e3:.0f}" for corner in corners])
    lines += ["",
              f"back-end current: A2's tail {branches['a2 tail'] * 1e3:.3f} mA, pole-pair stage "
              f"{branches['pole-pair stage'] * 1e3:.3f} mA, gm loop {branches['gm bias'] * 1e3:.3f} mA, each held "
              f"over corners; the core's {CORE_SUPPLY * 1e3:.2f} mA is its stack-replica figure at ff, -40 C",
              "the core's noise at ff_cold is its tt figure, since its run has none there", "",
              verdict(k, results, found, branches, front, overrides)]
    return "\n".join(lines)

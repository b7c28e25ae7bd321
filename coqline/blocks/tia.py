import math
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import jinja2

from coqline.layout import writable
from coqline.prim import RequestError
from coqline.blocks import trim
from coqline.prim import res as resistors
from coqline.prim import row
from coqline.sizing import passives

TEMPLATE = Path(__file__).with_name("ctia.spice.j2")
MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY = "sky130_fd_pr__res_xhigh_po"
PORTS = ["IN", "OUT", "HG", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "IBIAS", "VDD", "VSS"]


@dataclass
class Mos:
    model: str
    w: float
    l: float
    m: int = 1

    def junctions(self, k):
        """ad, as_, pd and ps of one finger where the m fingers are drawn as one row."""
        return row.junctions(k, self.w, self.l, self.m)


@dataclass
class Cap:
    side: float
    m: int = 1
    farads: float = 0.0


@dataclass
class Res:
    segments: int
    w: float
    l: float
    m: int = 1
    ohms: float = 0.0


@dataclass
class Ctia:
    kit: object
    cp_pf: float
    cf_ff: float
    ratio: int
    ch_pf: float
    rh_ohm: float
    sizes: dict = field(default_factory=dict)
    shaper: str = ""
    trim: object = None

    def spice(self):
        template = jinja2.Template(TEMPLATE.read_text(), keep_trailing_newline=True, trim_blocks=True)
        text = template.render(kit=self.kit, s=SimpleNamespace(**self.sizes), mim=MIM, poly=POLY,
                               shaper_resistor=self.shaper)
        return (self.trim.spice() if self.trim else "") + text

    def write(self, folder):
        folder = writable(folder, ["ctia.spice"])
        text = self.spice()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ctia.spice").write_text(text)
        return folder / "ctia.spice"


def _number(name, value, low=0.0):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= low:
        raise RequestError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def capacitor(models, farads, most_side=40.0, least_side=1.0):
    """A square MIM unit of the value, or m equal units where one would be wider than most_side um."""
    if models.side(farads) < least_side:
        raise RequestError(f"a MIM capacitor of {farads * 1e15:.4g} fF is narrower than {least_side} um (capm.1)")
    count = 1
    while models.side(farads / count) > most_side:
        count += 1
    side = round(round(models.side(farads / count) / 0.005) * 0.005, 6)
    return Cap(side, count, count * models.capacitance(side, side))


def resistor(k, ohms, w=0.35):
    """Segments in series, or m such strings in parallel where one square is more than the value."""
    least = resistors.segment_ohms(k, w, resistors.shortest(k, w))
    parallel = max(1, math.ceil(1.2 * least / ohms))
    segments, l = resistors.plan(k, ohms * parallel, w)
    return Res(segments, w, l, parallel, segments * resistors.segment_ohms(k, w, l) / parallel)


# the part of R_H's fixed section that an NMOS takes at tt and 27 C, so that its on-resistance, which rises with
# temperature, cancels most of the res_xhigh_po body's fall that the trim at 27 C never sees (design review C22)
RH_SHARE = 0.45


def ctia(k, cp_pf=2.5, cf_ff=250, ratio=30, ch_pf=2, rh_ohm=640, sizes=None, rh_share=RH_SHARE):
    """The charge amplifier: ports IN OUT HG TRIM3..TRIM0 IBIAS VDD VSS. ratio is the number of C_F units that
    low gain adds to the one of high gain. rh_share is the part of R_H's fixed section taken by the NMOS that
    opposes the resistor's tempco, 0 for none."""
    cp_pf, cf_ff, ch_pf, rh_ohm = (_number(name, value) for name, value in
                                   (("cp_pf", cp_pf), ("cf_ff", cf_ff), ("ch_pf", ch_pf), ("rh_ohm", rh_ohm)))
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise RequestError(f"ratio is the low-gain group in C_F units, a whole number of at least 1, not {ratio!r}")
    if k.name != "sky130A":
        raise RequestError(f"the ctia is sized for sky130A only so far, not {k.name}")
    models = passives.read(k, "tt")
    chosen = default_sizes(k, models, cf_ff, ratio, ch_pf)
    chosen.update(sizes or {})
    block = Ctia(k, cp_pf, cf_ff, ratio, ch_pf, rh_ohm, chosen)
    block.trim = trim.rh_trim(k, ohms=rh_ohm, farads=ch_pf * 1e-12, vb2=0, share=rh_share)
    block.shaper = f"XRH SH VSS {' '.join(block.trim.ports[2:])} {block.trim.name}"
    return block


def mirror(model, unit, amps, reference=10e-6):
    """A mirror output of m reference units for the current."""
    return Mos(model, unit.w, unit.l, max(1, round(unit.m * amps / reference)))


def default_sizes(k, models, cf_ff, ratio, ch_pf, currents=None):
    n, p = k.device("nfet")["model"], k.device("pfet")["model"]
    amps = dict(input=2.0e-3, second=0.3e-3, output=0.3e-3, a2=0.6e-3, buffer=0.3e-3, replica_ratio=22.5,
                ro=1.33e3, gm_ohms=7e3,
                pole_fixed=3e-12, pole_unit=0.2e-12, switch_fingers=2)
    amps.update(currents or {})
    ref_n, ref_p = Mos(n, 5, 1, 2), Mos(p, 5, 1, 4)
    input_p = Mos(p, 5, 0.15, 90)
    gm_unit = Mos(p, 5, 0.25, 4)
    replica_p = Mos(p, 5, 0.15, max(1, round(input_p.m / amps["replica_ratio"])))
    unit = capacitor(models, cf_ff * 1e-15)
    group = Cap(unit.side, ratio, ratio * unit.farads)
    return dict(
        ref=ref_n, ref_p_sink=mirror(n, ref_n, 10e-6), ref_p=ref_p,
        bias_filter=resistor(k, 100e3), bias_cap=capacitor(models, 2e-12),
        cascode_source=mirror(p, ref_p, 10e-6), cascode_bias=Mos(n, 1, 2, 1),
        input_n=Mos(n, 5, 0.25, 67), cascode=Mos(n, 5, 0.15, 67), input_p=input_p,
        coupling=capacitor(models, 4e-12), gate_bias=resistor(k, 500e3),
        replica_p=replica_p, replica_sink=mirror(n, ref_n, amps["input"] * replica_p.m / input_p.m),
        servo_filter=resistor(k, 100e3), servo_cap=capacitor(models, 1e-12),
        servo_pair=Mos(n, 5, 1, 2), servo_load=Mos(p, 5, 1, 2), servo_tail=mirror(n, ref_n, 10e-6),
        servo_comp=capacitor(models, 2e-12),
        second_n=Mos(n, 5, 0.15, 8), second_load=mirror(p, ref_p, amps["second"]), compensation=capacitor(models, 3e-12), compensation_resistor=resistor(k, 250, w=5.73),
        output_p=Mos(p, 5, 0.15, 20), output_sink=mirror(n, ref_n, amps["output"]),
        feedback_unit=unit, feedback_group=group,
        group_switch=Mos(n, 5, 0.15, 30), shunt_switch=Mos(n, 1, 0.15, 1),
        inverter_p=Mos(p, 1, 0.15, 2), inverter_n=Mos(n, 1, 0.15, 1),
        feedback_resistor=resistor(k, 1e6),
        shaper_cap=capacitor(models, ch_pf * 1e-12),
        gm_unit=gm_unit, gm_wide=Mos(p, gm_unit.w, gm_unit.l, 4 * gm_unit.m), gm_sink=Mos(n, 5, 1, 2),
        gm_resistor=resistor(k, amps["gm_ohms"], w=1.41),
        start_pull=Mos(p, 0.42, 20, 1), start_sense=Mos(n, 5, 1, 2), start_kick=Mos(n, 1, 1, 1),
        a2_pair=Mos(p, 5, 0.25, 135), a2_tail=mirror(p, gm_unit, amps["a2"]), a2_load=Mos(n, 5, 2, 24),
        buffer_n=Mos(n, 5, 0.5, 20), buffer_p=Mos(p, 5, 0.5, 38),
        push_cap=capacitor(models, 2e-12), push_bias=resistor(k, 500e3),
        buffer_feedback=resistor(k, amps["ro"], w=1.41), pole_cap=capacitor(models, amps["pole_fixed"]),
        pole_trim=[capacitor(models, amps["pole_unit"] * 2 ** bit) for bit in range(4)],
        pole_switch=[Mos(p, 5, 0.15, amps["switch_fingers"] * 2 ** bit) for bit in range(4)],
        pole_bleed=resistor(k, 200e3),
        output_cap=capacitor(models, 0.7e-12),
    )

import ast
import math
import operator
import re
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from coqline import KitError, sim

RESISTOR = "sky130_fd_pr__res_xhigh_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
FILES = ("parameters_fet_", "parameters_res_", "parameters_cap_", "models_global.", "models_resistors.", "models_capacitors.")
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=(?!=)")
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*", re.I)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "log10": math.log10, "abs": abs,
             "min": min, "max": max, "tanh": math.tanh, "pow": math.pow}

# random draws give their nominal value, which holds only because the reader refuses a section with a Monte Carlo switch on
RANDOM = ("gauss", "agauss", "unif", "aunif")


def cards(path):
    """[line number, text] of each card of a SPICE file, continuations joined and comments dropped."""
    found = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise KitError(f"{path}:{number}: a continuation line with nothing to continue")
            found[-1][1] += " " + line[1:].strip()
        else:
            found.append([number, line])
    return found


def assignments(text, place):
    """The text before the first 'name = value', and {name: value} for the rest; unbalanced text raises."""
    depth, levels, quote = 0, [], None
    for character in text:
        levels.append(depth)
        if quote:
            quote = None if character == quote else quote
        elif character in "'\"":
            quote = character
        elif character in "{(":
            depth += 1
        elif character in "})":
            depth -= 1
            if depth < 0:
                break
    if depth != 0 or quote:
        raise KitError(f"{place}: unbalanced braces or quotes in {text!r}")

    starts = [match for match in ASSIGNMENT.finditer(text) if levels[match.start()] == 0]
    pairs = {}
    for match, following in zip(starts, starts[1:] + [None]):
        value = text[match.end():following.start() if following else len(text)].strip()
        if not value:
            raise KitError(f"{place}: {match[1]} has no value in {text!r}")
        pairs[match[1].lower()] = (value, place)
    return text[:starts[0].start()] if starts else text, pairs


def to_python(text):
    text = re.sub(r"'([^']*)'", r"(\1)", text)
    text = re.sub(r'"([^"]*)"', r"(\1)", text)
    text = text.replace("{", "(").replace("}", ")").replace("^", "**")
    text = NUMBER.sub(lambda match: repr(float(match[1]) * SCALES.get((match[2] or "").lower(), 1)), text)
    return text.lower()


class Scope:
    """Parameters of one level (the kit's globals, or one instance of a subcircuit), evaluated on demand."""

    def __init__(self, expressions, parent=None):
        self.expressions = expressions
        self.parent = parent
        self.known = {}
        self.busy = set()

    def __getitem__(self, name):
        name = name.lower()
        if name in self.known:
            return self.known[name]
        if name not in self.expressions:
            if self.parent is None:
                raise KitError(f"the model files define no parameter {name}")
            return self.parent[name]
        if name in self.busy:
            raise KitError(f"parameter {name} depends on itself")
        self.busy.add(name)
        text, place = self.expressions[name]
        try:
            self.known[name] = self.evaluate(text, f"{place}: {name} = {text}")
        finally:
            self.busy.discard(name)
        return self.known[name]

    def evaluate(self, text, where):
        try:
            tree = ast.parse(to_python(text), mode="eval")
        except SyntaxError:
            raise KitError(f"can't read {where}") from None
        try:
            value = float(self.node(tree.body, where))
        except (ArithmeticError, ValueError, TypeError) as error:
            raise KitError(f"can't evaluate {where} ({error})") from None
        if not math.isfinite(value):
            raise KitError(f"{where} is not finite")
        return value

    def node(self, node, where):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return node.value
        if isinstance(node, ast.Name):
            return self[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self.node(node.left, where), self.node(node.right, where))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self.node(node.operand, where))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords and node.args:
            arguments = [self.node(argument, where) for argument in node.args]
            if node.func.id in RANDOM:
                return arguments[0]
            if node.func.id in FUNCTIONS:
                return FUNCTIONS[node.func.id](*arguments)
        raise KitError(f"can't read {where}: {ast.unparse(node)!r} is beyond this reader")


@dataclass(frozen=True)
class Models:
    """The passive models of one corner, read from the files that a deck at that corner includes."""

    corner: sim.Corner
    files: tuple
    given: tuple

    @cached_property
    def parsed(self):
        names, subcircuits, current = {}, {}, None
        for number, text in enumerate(self.given, 1):
            _, pairs = assignments(text.split(None, 1)[1], f"section {self.corner.process}, card {number}")
            names.update(pairs)
        for path in self.files:
            for number, text in cards(path):
                place = f"{path}:{number}"
                word, rest = (text.split(None, 1) + [""])[:2]
                word = word.lower()
                if word == ".subckt":
                    if current is not None:
                        raise KitError(f"{place}: subcircuit inside subcircuit {current}")
                    head, pairs = assignments(rest, place)
                    if not head.split():
                        raise KitError(f"{place}: a subcircuit with no name")
                    current = head.split()[0].lower()
                    subcircuits[current] = {"defaults": pairs, "parameters": {}, "models": {}, "elements": []}
                elif word == ".ends":
                    current = None
                elif word == ".param":
                    head, pairs = assignments(rest, place)
                    if head.strip():
                        raise KitError(f"{place}: {head.strip()!r} is no parameter in {text!r}")
                    (subcircuits[current]["parameters"] if current else names).update(pairs)
                elif word == ".model" and current is not None:
                    head, pairs = assignments(rest, place)
                    if len(head.split()) != 2:
                        raise KitError(f"{place}: can't read the model card {text!r}")
                    subcircuits[current]["models"][head.split()[0].lower()] = pairs
                elif current is not None and not word.startswith("."):
                    subcircuits[current]["elements"].append(" ".join(text.lower().split()))
        if current is not None:
            raise KitError(f"subcircuit {current} has no .ends")
        kit = Scope(names)
        if kit["mc_mm_switch"] != 0 or kit["mc_pr_switch"] != 0:
            raise KitError("this reader gives nominal values only, and the section switches Monte Carlo on")
        return kit, subcircuits

    def device(self, name, **instance):
        kit, subcircuits = self.parsed
        if name not in subcircuits:
            raise KitError(f"no subcircuit {name} in {', '.join(path.name for path in self.files)}")
        found = subcircuits[name]
        given = {key: (repr(float(value)), f"{name} instance") for key, value in instance.items()}
        return Scope({**found["defaults"], **given, **found["parameters"]}, kit), found

    def tempco(self, model):
        """tc1, tc2 and tnom of a model card inside the resistor's subcircuit."""
        scope, found = self.device(RESISTOR)
        if model not in found["models"]:
            raise KitError(f"{RESISTOR} has no model card {model}")
        card = Scope(found["models"][model], scope)
        return card["tc1"], card["tc2"], card["tnom"]

    def scale(self, model, temp):
        tc1, tc2, tnom = self.tempco(model)
        return 1 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2

    def resistance(self, w, l, temp=None, body_tempco=False):
        """One res_xhigh_po at zero bias: as ngspice computes it, or with the body's tempco applied as its card states."""
        temp = self.corner.temp if temp is None else temp
        scope, found = self.device(RESISTOR, w=w, l=l)
        layout = ("rend1 r0 t1 reshead r = {rhead}", "rend2 t2 r1 reshead r = {rhead}", "rbody t1 t2 resbody r = {rbody*")
        if not all(any(element.startswith(part) for element in found["elements"]) for part in layout):
            raise KitError(f"{RESISTOR} is not drawn as two reshead ends and a resbody body, as this reader expects")

        # ngspice drops the body's tempco because the body's value depends on v(), and keeps the heads'
        body = scope["rbody"] * (self.scale("resbody", temp) if body_tempco else 1)
        return 2 * scope["rhead"] * self.scale("reshead", temp) + body

    def capacitance(self, w, l):
        scope, found = self.device(CAPACITOR, w=w, l=l)
        if "c1 c0 c1 c = {carea}" not in found["elements"]:
            raise KitError(f"{CAPACITOR} is not a single capacitor of value carea, as this reader expects")
        return scope["carea"]

    def length(self, w, ohms, temp=None):
        """l of one res_xhigh_po of width w that reads ohms in ngspice."""
        short, long = self.resistance(w, 1.0, temp), self.resistance(w, 2.0, temp)
        return 1.0 + (ohms - short) / (long - short)

    def mim(self):
        """Capacitance per um2 (F) and the width added to each side (um), as in C = area (w + edge) (l + edge)."""
        small, large = math.sqrt(self.capacitance(10, 10)), math.sqrt(self.capacitance(20, 20))
        root = (large - small) / 10
        return root ** 2, small / root - 10

    def side(self, farads):
        """Side of a square cap_mim_m3_1 of the given value."""
        area, edge = self.mim()
        return math.sqrt(farads / area) - edge


def read(k, which="tt"):
    """The passive models at a CI corner or a crossing, from the files that sim.header includes there."""
    found = sim.corner(k, which)
    lines = sim.model_lines(k, found)
    files = tuple(Path(line.split(None, 1)[1]) for line in lines if line.startswith(".include "))
    files = tuple(path for path in files if path.name.startswith(FILES))
    missing = [prefix.strip("._") for prefix in FILES if not any(path.name.startswith(prefix) for path in files)]
    if missing:
        raise KitError(f"the {found} section includes no {', '.join(missing)} file")
    return Models(found, files, tuple(line for line in lines if line.startswith(".param ")))


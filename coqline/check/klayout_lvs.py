import re
import sys
from pathlib import Path

MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"
FINISHED = "LVS Total Run time"
EXIT_CODE = "run_lvs.rc"
OUTPUT = "run_lvs.out"

# the element letter that the deck's netlist reader wants for each device it extracts; it reads an X line as a call
# of a subcircuit and finds none for these models, so the comparison then sees no device at all
ELEMENTS = {
    "sg13_lv_nmos": "M",
    "sg13_lv_pmos": "M",
    "sg13_hv_nmos": "M",
    "sg13_hv_pmos": "M",
    "cap_cmim": "C",
    "rhigh": "R",
    "rppd": "R",
    "rsil": "R",
}

ENTRY = re.compile(r"\b(?:M|entry)\((E|W|error|warning) (?:B|description)\('((?:[^'\\]|\\.)*)'\)\)")
UNESCAPE = re.compile(r"\\(.)")
PAIR = re.compile(r"^\s*(N|P|D|X|net|pin|device|circuit)\((\S+) (\S+) (\S+?)[\s)]", re.MULTILINE)
GOOD = {"1", "match", "W", "warning"}
KINDS = {"N": "net", "P": "pin", "D": "device", "X": "circuit"}


class NetlistError(ValueError):
    pass


def netlist(text):
    """The netlist as the deck reads it: every device line that calls a kit model as a subcircuit becomes the element
    the deck extracts that model as (XM1 ... sg13_lv_nmos W= L= m= to M1 ...). W stays one finger's width, because
    the reader multiplies W by m and the layout's fingers are combined into one device of the summed width. A dummy
    with every terminal on one net is left out, because the deck keeps no such device in the layout."""
    lines = text.replace("\n+", " ").splitlines()
    defined = {line.split()[1].lower() for line in lines if re.match(r"(?i)\.subckt\s+\S", line)}
    written, devices = [], 0
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            written.append(line)
            continue
        position = max(index for index, field in enumerate(fields) if "=" not in field)
        if position < 2:
            raise NetlistError(f"no model in {line.strip()!r}")
        model = fields[position].lower()
        if model in defined:
            written.append(line)
            continue
        if model not in ELEMENTS:
            raise NetlistError(f"the deck extracts no device {fields[position]!r} ({line.strip()})")
        letter = ELEMENTS[model]
        name = fields[0][1:]
        if not name.upper().startswith(letter):
            name = letter + name
        nets = fields[1:position]
        if len(set(nets)) == 1:
            written.append(f"* {name} left out: every terminal on {nets[0]}, so the deck drops it from the layout")
            continue
        written.append(" ".join([name] + fields[1:]))
        devices += 1
    if not devices:
        raise NetlistError("no device to compare")
    return "\n".join(written) + "\n"


def _block(text, key, name, indent):
    pattern = rf"^{' ' * indent}{key}\({re.escape(name)}(?=[\s)])(.*?)^{' ' * indent}\)"
    found = re.search(pattern, text, re.MULTILINE | re.DOTALL)
    return found.group(1) if found else ""


def _devices(section, circuit):
    """Device id -> (class, parameters) of one circuit in the layout (J) or reference (H) part of a short report."""
    body = _block(section, "X", circuit, 1)
    found = {}
    for number, kind, text in re.findall(r"^  D\((\d+) (\S+)(.*?)^  \)", body, re.MULTILINE | re.DOTALL):
        found[number] = (kind.split("$")[-1], dict(re.findall(r"^   E\((\w+) (\S+)\)", text, re.MULTILINE)))
    return found


def _differences(layout, reference, pair):
    """What differs between the layout's and the netlist's device of a pair the deck did not match; a pair may
    have one side only."""
    ours, theirs = layout.get(pair[0]), reference.get(pair[1])
    if ours is None or theirs is None:
        kind, values = ours or theirs or ("?", {})
        side = "the netlist" if ours is None else "the layout"
        shown = " ".join(f"{key}={value}" for key, value in values.items() if key in ("W", "L", "w", "l", "m", "A"))
        return f"{kind} {shown} only in {side}"
    changed = [f"{key} {value} in the layout, {theirs[1].get(key)} in the netlist"
               for key, value in ours[1].items() if key in theirs[1] and theirs[1][key] != value]
    return f"{ours[0]}: {', '.join(changed) or 'terminals differ'}"


def _unescaped(hit):
    return hit.group(1)


def reasons(lvsdb):
    """The deck's messages, and for each circuit it could not match, its unmatched nets, pins and devices, from a
    report in KLayout's short form."""
    found = [f"{'error' if level in ('E', 'error') else 'warning'}: {UNESCAPE.sub(_unescaped, text)}"
             for level, text in ENTRY.findall(lvsdb)]
    sections = dict(re.findall(r"^(J|H|Z)\((.*?)^\)", lvsdb, re.MULTILINE | re.DOTALL))
    for layout, reference, status, body in re.findall(r"^ X\((\S+) (\S+) (\S+)(.*?)^ \)", sections.get("Z", ""),
                                                      re.MULTILINE | re.DOTALL):
        if status in GOOD:
            continue
        if "()" in (layout, reference):
            found.append(f"circuit {layout if reference == '()' else reference} has no partner")
            continue
        counts = {}
        ours, theirs = _devices(sections.get("J", ""), layout), _devices(sections.get("H", ""), reference)
        for kind, left, right, state in PAIR.findall(body):
            if state in GOOD:
                continue
            if kind == "D":
                found.append(f"device {_differences(ours, theirs, (left, right))}")
            else:
                counts[KINDS.get(kind, kind)] = counts.get(KINDS.get(kind, kind), 0) + 1
        found += [f"{count} {kind}(s) of {layout} without a match" for kind, count in counts.items()]
    return list(dict.fromkeys(found))


def _errors(output):
    found = []
    for line in output.splitlines():
        if "ERROR" in line and "Key errors" not in line:
            found.append(line.split("|", 2)[-1].strip().removeprefix("- ").removeprefix("KLayout stderr: "))
    return list(dict.fromkeys(found))


def verdict(folder, cell):
    """(passed, words) for one cell's run: only a deck log that says the netlists match, a report beside it and a
    clean exit pass; a mismatch, a missing file, a crash or anything unparsed fails."""
    folder = Path(folder)
    code = folder / EXIT_CODE
    if not code.is_file():
        return False, "run_lvs.py did not run: no exit code was recorded (the netlist was refused or the run stopped)"
    try:
        code = int(code.read_text().strip())
    except ValueError:
        return False, f"garbled exit code in {folder / EXIT_CODE}"
    output = (folder / OUTPUT).read_text(errors="replace") if (folder / OUTPUT).is_file() else ""
    log = folder / f"{cell}.log"
    if not log.is_file():
        said = "; ".join(_errors(output)[:3]) or "no output"
        return False, f"the deck wrote no log (run_lvs.py exit {code}): {said}"
    text = log.read_text(errors="replace")
    matched, mismatched = MATCH in text, MISMATCH in text
    report = folder / f"{cell}.lvsdb"
    if mismatched:
        words = [MISMATCH]
        if report.is_file():
            words += reasons(report.read_text(errors="replace"))
        else:
            words.append("no report")
        return False, "; ".join(words)
    if code != 0:
        said = "; ".join(_errors(output)[:3]) or "no error text"
        return False, f"run_lvs.py exited {code}: {said}"
    if not matched or FINISHED not in text:
        last = text.strip().splitlines()[-1:] or ["an empty log"]
        return False, f"the deck did not finish: its log ends with {last[0].split(' : ', 1)[-1]!r}"
    if not report.is_file():
        return False, "the deck says the netlists match but wrote no report"
    if not report.read_text(errors="replace").startswith("#%lvsdb-klayout"):
        return False, f"{report} is not a KLayout LVS report"
    seconds = re.search(r"Run Time \(s\)\s*\|\s*([0-9.]+)", output)
    took = f" ({float(seconds.group(1)):.1f} s)" if seconds else ""
    return True, f"{MATCH}{took}"


def cells(prim):
    return sorted(gds.parent.name for gds in Path(prim).glob("*/*.gds") if gds.stem == gds.parent.name)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 3 and argv[0] == "netlist":
        try:
            converted = netlist(Path(argv[1]).read_text())
        except (OSError, NetlistError) as error:
            print(f"klayout-lvs: {argv[1]}: {error}", file=sys.stderr)
            return 1
        Path(argv[2]).write_text(converted)
        return 0
    if len(argv) == 3 and argv[0] == "verdict":
        drawn = cells(argv[1])
        if not drawn:
            print(f"FAIL: no cell in {argv[1]}")
            return 1
        failed = 0
        for cell in drawn:
            passed, words = verdict(Path(argv[2]) / cell, cell)
            print(f"{'PASS' if passed else 'FAIL'} {cell}: {words}")
            failed += not passed
        print(f"klayout-lvs: {len(drawn) - failed} of {len(drawn)} cells match")
        return int(failed > 0)
    print("usage: python -m coqline.check.klayout_lvs netlist CELL.spice OUT.spice\n"
          "       python -m coqline.check.klayout_lvs verdict PRIM_FOLDER RUN_FOLDER", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())

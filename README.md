# coqline

coqline draws, nets and verifies the front end of a pulsed time-of-flight LADAR receiver on two open PDKs,
SKY130 (sky130A, 1.8 V) and IHP SG13G2 (ihp-sg13g2, 1.2 V). Every layout is drawn with gdstk by the project's own
generators from one data file per kit, and every schematic netlist is written from the request, never read back
from the layout. This release holds the kit data of both kits and the primitives on both, drawn by the same calls:
the matched primitives (transistor, matched pair, current mirror and guard ring) and the passive primitives (MIM
capacitor array, serpentine resistor and shielded route). The charge amplifier (ctia) exists as a schematic on sky130A, with its sizing model and benches; its layout and
the discriminator are not built yet. What is still open is
listed in `signoff/pending`.

## Set-up

On a machine with the tools below, two commands do all the set-up. The first builds the sky130A primitives from
source (it makes a virtual environment in `.venv` and installs the package with pip first), the second runs the tests.

    make KIT=sky130A prim ctia
    make test

The cells are written to `build/sky130A/prim/CELL/CELL.{gds,spice,json}` and the ctia's netlist to
`build/sky130A/ctia/ctia.spice`. `make KIT=ihp-sg13g2 prim` draws the same cells on ihp-sg13g2 into
`build/ihp-sg13g2/prim/`. `make KIT=sky130A signoff` runs the sign-off of the primitives and of the ctia's
schematic, `signoff run signoff/prim_sg13g2.toml` that of the ihp-sg13g2 primitives, and `make KIT=... rings` the
guard-ring check on the ringed cells. They use the cells that `make prim` drew and draw them again only when a
source has changed.

`signoff/crossings/ctia_sky130.toml` is the ctia's configuration with eight corner crossings added (slow and cold,
fast and hot at low supply, the passives against the transistors). It lies outside `signoff/`'s top level, so CI
does not run it; the section "Crossings" of "Charge amplifier (ctia)" gives its table and the command that made it.

`make KIT=ihp-sg13g2 klayout-lvs` runs the kit's own KLayout LVS deck (`run_lvs.py --run_mode=deep`) on every
ihp-sg13g2 primitive, two cells at a time, as a second check beside signoff's Magic and netgen. Each cell's netlist
is first rewritten into the form the deck reads, and each run is left in `build/ihp-sg13g2/klayout-lvs/CELL/`. A cell
passes only when the deck's log says that the netlists match and its report is there. A mismatch, a crash or a run
that left no result fails the target with the cell's name and the deck's words.

## Tools

| tool | used for |
| --- | --- |
| Python 3.11 with gdstk, numpy, scipy, spicelib, jinja2, klayout and pytest | drawing, netlists, the ring check and the tests (from PyPI) |
| ngspice 45 | benches and the tests that simulate |
| `signoff` | the project's sign-off: DRC (the kit's KLayout deck and Magic), LVS (Magic and netgen), extraction and the specification's rows over corners and mismatch |
| Magic 8.3, netgen, KLayout 0.30 | called by `signoff` |
| the sky130A and ihp-sg13g2 kits in `$PDK_ROOT` | models, rule decks and layer maps; ihp-sg13g2's KLayout LVS deck (`run_lvs.py`) |

`signoff` is not part of this repository, and the project needs it. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the pending list, which is not a sign-off.

The specification is the set of locked limits files in `signoff/*.limits.toml`. They are copies that must not be
edited. When `signoff run` reports that the lock changed, they are copied again with
`rsync -rl --exclude pending ../shared/lock/ .`.

## Layout

| path | contents |
| --- | --- |
| `coqline/kits/` | one TOML file per kit: layers, design rules (each with the rule name that the decks print), devices, supply |
| `coqline/prim/` | the primitives: transistor rows (`row.py`), rings, the capacitor array, the resistor and the shield |
| `coqline/blocks/` | the ctia (`tia.py` and its template `ctia.spice.j2`) and its tau_H trim network (`trim.py`) |
| `coqline/sizing/` | `passives.py` reads res_xhigh_po and cap_mim_m3_1 at any corner; `gmid.py` holds the gm/Id and capacitance tables of both kits' core transistors (`make KIT=... gmid` writes `tables/`); `ctia.py` is the ctia's sizing model (`python -m coqline.sizing.ctia --kit sky130A`, with `--other-kit ihp-sg13g2` for its back end on that kit's tables from `backend.py`) |
| `coqline/check/` | the guard-ring check, which reads the rings that a cell's record says were drawn, and `klayout_lvs.py`, which writes the netlists for ihp-sg13g2's KLayout LVS deck and reads its results |
| `benches/` | ngspice decks for each block, with a title line, fed from `{vdd}`, printing `name = value`; `benches/ctia/trim_*` are the ctia's shared trim search scripts |
| `signoff/` | a configuration per design and kit, the locked limits and the pending list |
| `tests/` | pytest; `tests/cases/` holds the project's own inputs |
| `doc/` | the reference manual: primitives, the ctia's datasheet and the design review |

CI runs `bash .ci/run`, which installs what it needs, runs the tests, builds every cell from source, runs
`signoff run` on every configuration and prints the pending list.

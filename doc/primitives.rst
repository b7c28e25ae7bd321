Primitives
==========

The primitives are the cells from which every block of coqline is built. Each call draws its cell with gdstk
from the kit's data file and returns a ``Cell`` that carries the gdstk cell, its pins (name, metal layer and box),
its SPICE subcircuit, the device groups it drew and the rings it drew. ``cell.write(folder)`` writes
``CELL.gds`` with every pin drawn and labelled on metal in the top cell, ``CELL.spice`` rendered from the request
by a jinja2 template, and ``CELL.json`` with the record that the checks read. No kit cell, PCell or macro is
copied or instanced.

The kit is loaded with ``coqline.kit('sky130A')`` or ``coqline.kit('ihp-sg13g2')``. Another name raises ``KitError``
naming both, and so does a kit file that can't be read or lacks a section. Both files hold their layers, devices
and rules by the names that the kit's own decks print. The generators name layers and rules as the sky130A file
does (``licon``, ``met1``, ``licon_size``), and the ihp-sg13g2 file maps each such name to its own (``cont``,
``metal1``, ``cont_size``) in an ``[aliases]`` table, where an empty name marks a layer that the kit lacks (li,
mcon, npc and nsdm). The same calls therefore draw on both kits.

The row drawer
--------------

Every transistor primitive is one row drawn by ``coqline.prim.row.draw``. A row is a list of diffusion nets and a
list of gate nets, finger ``i`` lying between diffusion strips ``i`` and ``i + 1``. The drawer places:

* one diffusion rectangle with a column of contacts, li and met1 on every strip,
* a poly finger per gate with a contacted pad above the diffusion, under one npc bar,
* body taps in their own implant (p taps for nfet, n taps inside the n-well for pfet): a contacted column at each
  end and a strip along the whole row below the diffusion, joined to the columns in tap and li,
* a second strip above the gate pads where the finger is too wide for the lower strip alone,
* a met2 track for each gate net above the row and for each diffusion and body net below it,
* a met1 jumper at the right end for every net that has a track on both sides.

The strip keeps every point of the diffusion within the latch-up distance of a tap contact (LU.2 and LU.3, 15 um,
of which 0.1 um is kept in hand because Magic grows the contacts by 14.915 um) for any length of row. It runs the
full length of the row, so every finger sees the same tap and a common-centroid row keeps its centroid. The lower
strip alone covers fingers up to 14.48 um wide, and the two strips up to 28.41 um. A wider finger can't be kept
within reach of any tap outside its diffusion, and it is refused. The strip is joined to the end columns in li
only, because a met1 strap along it would cross the diffusion strips' met1.

The gate pitch is the larger of a contacted strip (``l + licon + 2 x (licon.11 + 0.025)``) and the gate pad with
its poly or li spacing, so a short gate gets wider strips rather than a rule error. Each net's pin is its first
track, on met2.

Every contact and via is drawn by ``Cell.cut`` from a lower-left corner on the 5 nm grid, with exactly its rule
size. A column of cuts centred in a span starts on the grid step below the centre, and a gate pad is centred on the
grid step nearest its finger's centre. Where a width or length is an odd number of grid steps, the cuts are then
off centre by 2.5 nm instead of 5 nm smaller or larger.

The rules the drawer uses are in ``coqline/kits/sky130A.toml``, each with the rule name that the KLayout deck or
Magic prints (``ct.2``, ``licon.11``, ``diff/tap.8``). The npc enclosure of a poly contact (0.1 um) is cited from
the rule manual as licon.15, because neither deck prints it.

On ihp-sg13g2
~~~~~~~~~~~~~

The kit has no local interconnect, so every contact lands on metal1 directly and the gate pads need no npc. The
n+ implant is the absence of pSD: an NMOS row and its n taps carry no implant, and pSD covers the PMOS rows and the
p taps. pSD must enclose a PMOS gate and clear an NMOS gate by 0.3 um (pSD.i, pSD.j), so the taps stand 0.63 um
from the row and the gate pads 0.4 um above it. A strip of tap contacts under the row needs a metal1 bar, which
would short the diffusion strips' metal1 running down to their tracks, so the strip lies under the lowest track
and no strip is drawn above the row. An uncontacted strip is not an option, because a tie's active may reach at
most 6 um beyond its contacts (LU.d, LU.d1). With at most four nets below, the strip keeps fingers up to 17.09 um
within the 20 um of LU.b, less the 0.1 um kept in hand, and the models are fitted for fingers up to 10 um
(``w_max``), which binds first. A finger must also hold a contact inside Cnt.c, so rows on this kit take widths
from 0.3 to 10 um, and netlists give W and L in um with the unit written out, because the models read metres.

Cell names
----------

A primitive is named from its request (``pair_nfet_w2_l0p5_f8_ABBA_d2``, ``mirror_pfet_1x8_w1_l0p5_d2`` or
``..._nring_VDD_s1`` for a ring), unless a name is given. ``cell.write`` walks every cell under the top cell and
fails with ``LayoutError`` when two different cells share a name, naming both requests, because a GDS keeps only
one cell of each name and every instance of the other would silently become a copy of it. The same request placed
twice is written once.

Calls
-----

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - call
     - ports
     - what is drawn
   * - ``prim.mos(k, w, l, fingers=1, kind='nfet')``
     - D G S B
     - one device of ``fingers`` fingers of width ``w`` and length ``l`` (um), sources on the outer strips
   * - ``prim.pair(k, w, l, fingers=8, place='ABBA', dummies=2)``
     - DA DB GA GB S B
     - a common-source pair, ``fingers`` per device in units of two fingers that share a drain, the units in the
       order of ``place`` repeated, and ``dummies`` dummy fingers in all, half at each end, with gate and
       diffusion on S
   * - ``prim.mirror(k, ratio=(1, 4), place='common_centroid', w=2, l=1, dummies=2)``
     - IN OUT VSS (VDD for pfet)
     - a mirror of unit devices of two fingers each, IN diode-connected, the units in a row whose halves mirror
       each other, so both devices share one centroid; where both ratio terms are odd every count is doubled
   * - ``prim.guard_ring(k, around=cell, tap='p', net=None, space=1.0)``
     - the inner cell's, and the ring's net where it is a new one
     - a closed ring of tap diffusion with contacts, li and met1, ``space`` um outside the inner cell
   * - ``prim.cap_array(k, unit_ff=250, groups=(1, 30))``
     - TOP1 BOT1 TOP2 BOT2 ... VSS
     - common-centroid square cap_mim_m3_1 units in a ring of dummies, each group on its own pair of pins, the
       dummies' plates on VSS
   * - ``prim.res_serp(k, ohms=1e6, w=0.35)``
     - P N VSS
     - a serpentine sky130_fd_pr__res_xhigh_po (rhigh on ihp-sg13g2) of the requested typical value in a p tap
       ring on VSS, one netlist device per segment
   * - ``prim.shield(k, net='IN', length=100, width=0.3, space=0.5, layer='met2')``
     - the net and VSS
     - a straight route of the net with VSS metal ``space`` um beside it on both sides and on the metal above

A ring of the inner row's own tap type (a p ring around NMOS, an n ring around PMOS) is on that row's body net
(``B``, else the mirror's rail) and strapped in met1 to the row's end columns. A p ring around anything else is on
VSS and an n ring on VDD, each with a met1 pin of its own. A ring that would sit on a port of the inner cell
without being strapped to it is refused, since nothing in the ring cell could join the two. An n ring around a
cell of PMOS rows only shares their n-well, which is drawn across the whole ring. Around any other cell the n ring
has a well ring of its own, and ``space`` grows until that well keeps nwell.2a (1.27 um) from the inner wells and
diff/tap.9 (0.34 um) from n diffusion. The ring's record says which was drawn.

Requests outside the kit's device limits (sky130A: ``w >= 0.42`` and ``l`` from 0.15 to 100 um, the range of the
model bins; ihp-sg13g2: ``w`` from 0.3 to 10 um and ``l`` from 0.13 to 10 um), fingers wider than the taps can
reach (28.41 um on sky130A), sizes off the 5 nm grid, a pair of unequal widths (in
either order), an odd number of fingers or dummies in a pair, a ``place`` that does not hold A and B equally often,
a mirror ratio that is not two whole numbers of at least 1, and a ring around anything that is not a drawn cell
raise ``RequestError`` before anything is written. ``Kit.root()`` fails with ``KitError`` when ``PDK_ROOT`` is
unset or holds no such kit, and the bench runner then writes nothing.

Capacitor array
---------------

The unit is a square of cap_mim_m3_1 whose side is set from the kit's model at tt, C = C_A (w + dw)^2 with
C_A = 2 fF/um2 and dw = 0.15 um read from the model files by ``coqline.sizing.passives``. A 250 fF unit is
11.03 um square, where the area term alone would give only 243 fF. Each unit sits on its own met3 plate, which
encloses the capm by 0.14 um (capm.3) and leaves a margin on the left for the bottom plate's via2. Plates are
1.2 um apart (capm.2b).

The units of every group are placed in pairs mirrored through the centre of the array, nearest pairs first, each
pair going to the group furthest behind its share, so every group has the array's centroid and the groups are
interleaved. A group of odd count takes the centre unit, so at most one group may be odd. Any place left over and
one ring around the array are dummies. For groups (1, 30) the active array is 7 by 5 with the single unit in the
middle, and 7 by 9 with the ring.

Top plates are contacted by via3 on the capm to met4 tracks along the upper edge of each row, which run left to a
met3 trunk per net. Bottom plates drop by via2 to met2 tracks along the lower edge of the row, which run right to
trunks on the other side. Each track stops at the last unit it serves. The first routing ran every trunk on the
left, with each top trunk beside its bottom trunk, and the extracted array coupled 6.4 fF between TOP1 and BOT1
(a ratio error of 1.6 %). The top and bottom wiring now never run side by side, and the coupling fell to 1.6 fF,
which every unit carries alike. Pins are on met3 at the top of the trunks.

A group that is empty, negative, not a whole number, a second odd group, a unit below 1 um (capm.1) or a unit too
small for the tracks of its row raise ``RequestError``.

The bench drives both top plates together at half the supply and reads the AC current into each bottom plate,
held at 0 V, at 1 MHz. Both tops are driven because both groups' tops meet at one node where the array is used as
C_F, so a group's coupling from the other group's top counts in its value. On the schematic netlist at tt the
bench reads the model's 250.0 fF and 7500 fF, and arrays drawn wrong read what a hand calculation gives: (30, 1)
reads 99.9 %, (2, 30) 50 % and (1, 32) 6.7 % (pytest). After extraction, C1 is 252.7 fF and the ratio error 0.39 %
at tt, 0.34 % at ss_hot and 0.44 % at ff_cold, of which most is the 1.1 fF that TOP2 couples into BOT1 around the
centre unit.

Capacitor array on ihp-sg13g2
-----------------------------

On ihp-sg13g2 the unit is a square cap_cmim whose side is set from the kit file's typical terms,
C = 1.5 fF/um2 w l + 0.04 fF/um 2 (w + l), on the 5 nm grid. A 250 fF unit is 12.855 um square and reads
249.93 fF. Each MIM sits on its own metal5 plate, which encloses it by 0.6 um (MIM.c). The placement and the ring of
dummies are those of sky130A.

Top plates are reached through a row of vmim cuts (0.42 um at 0.84 um, 0.36 um inside the MIM, as the kit's cmim
PCell cuts them) under a topmetal1 track of the minimum width and space (1.64 um, TM1.a and TM1.b) along the upper
part of each row. The tracks run left over the units to a metal5 trunk per net, which each reaches through one
topvia1. Bottom plates drop through a row of via4 to metal4 tracks along the lower part of the row, which run right
to trunks on the other side. The topmetal1 and metal4 tracks of a row are at least 1 um apart in plan, so no top
wire lies over a bottom wire anywhere in the cell. Pins are on metal5 at the top of the trunks.

The units are spaced so that the plates cover half of the array, and the trunks half of their band. That keeps the
cell's metal5 density between M5.j (35 %) and M5.k (60 %), and no fill is drawn. The kit's DRC with its
default rule set, which includes the density deck (``run_drc.py --mp=2``, run once outside CI on nine arrays with units
of 70 to 8449 fF and one to four groups), finds only the global minimum densities of layers that the cell draws little or nothing of: AFil.g, GFil.g,
M1.j to M4.j, TM1.c and TM2.c. A lone cell can't meet them without fill, which is left to the chip, and signoff
runs density rules only on a cell marked as a finished tile, which the array is not. The 250 fF (1, 30) array has 49.6 % metal5 and
13.3 % topmetal1.

Because topmetal1 tracks are 3.28 um apart, a row of VSS and two groups needs a unit of 170 fF or more, a lone group
66 fF and groups (4, 8, 3) 323 fF. A smaller unit, a unit below MIM.a (1.14 um), under MIM.f (1.3 um2) or over MIM.g
(5625 um2), and the groups refused on sky130A raise ``RequestError``. On the schematic netlist at cap_typ the ratio
bench reads C1 = 249.93 fF and C30 = 7498.0 fF.

Serpentine resistor
-------------------

The serpentine resistor is a string of straight sky130_fd_pr__res_xhigh_po segments of equal length, side by side
at the poly.9 spacing (0.48 um) and joined end to end by met1 bridges that alternate between the top and bottom
ends. Each segment is a complete device whose body is marked by poly_rs (66/13), with 0.19 by 2.0 um slot contacts
(licon.1b, licon.1c) from each end of the marker. One URPM, PSDM and NPC rectangle covers the segments, and a p tap
ring holds the substrate, which is every segment's third terminal. P and N are met2 pads over the end heads, and
VSS is the ring's met1. The netlist holds one device per segment in series, and Magic reads each body as the length
of its marker, so LVS compares the merged string with no bend.

A segment's value is taken from the kit's model by ``coqline.sizing.passives`` at tt and 27 C, as ngspice reads it
at zero bias: two heads of 188.2 / (w' + 1.41) Ohm and a body of 2000 (l - 0.0592) / w', where w' is w less its
width bias and, below 0.69 um, its crowding term. The squarest layout whose length on the 5 nm grid lands within
0.1 % of the request is drawn, or else the nearest, which must be within 1 %. Widths are the kit's five (0.35,
0.69, 1.41, 2.85 and 5.73 um). A segment is at least one square and never shorter than 0.51 um, because Magic holds
the body less 0.08 um at each end to 0.35 um (P+ poly.1a). A value below one such segment (3549 Ohm at 0.35 um),
any other width, or a cell over 1 mm across raises ``RequestError``. ngspice gives the body no temperature
coefficient, because its value depends on v(), so the value does not move with the corner's temperature.

At 1 MOhm the cell is 16 segments of 8.5 um, predicted at 999,723 Ohm. The bench puts 0.1 V across it and reads
999,694 Ohm after extraction at tt, an error of 0.031 %. In pytest a 1.1 MOhm cell reads 10.0 % on the bench and
a 0.9 MOhm cell 10.0 %, and the predicted value of several requests is within 1 % of a DC run of the netlist.

On ihp-sg13g2
~~~~~~~~~~~~~

The same call draws rhigh. Each segment is gatpoly of width ``w`` with polyres (128/0) over exactly its body, and
one salblock rectangle spans the bodies from end to end, so every row of 0.16 um contacts stands exactly 0.2 um
from it, as Rhi.d requires both as a minimum and as a maximum. The contacts sit 0.07 um inside the poly (Cnt.d)
under a metal1 pad that runs the poly's width less 0.02 um at each side, so a head with a single contact still
keeps M1.d. Segments are 0.18 um apart (Gat.b, the PCell's least poly space). One rectangle each of pSD, nSD and
EXTBlock covers all the poly with 0.18 um to spare (Rhi.b, Rhi.c, Rhi.e). The heads are too short for a via1
column, so P and N are a row of via1 along the head under a met2 pad made tall enough for M2.d. The p ring stands
0.5 um outside the cell, which keeps its pSD at least 0.31 um from the resistor's pSD and EXTBlock (pSD.b, EXTB.c).
Each segment is netted as rhigh between its two nets, with the substrate VSS as its third terminal.

A segment is taken to read 2 x 80 / w Ohm of heads and 1360 l / (w - 0.08) Ohm of body at tt and 27 C, the figures
of the kit file's ``[devices.rhigh]``. A DC run of the netlist agrees with that within 0.002 % for seven requests
from 1.5 kOhm to 5 MOhm, and pytest holds it to 1 %. Any width from 0.5 um on the 5 nm grid is drawn. A segment is
at least one square and never shorter than the PCell's 0.96 um, so a value below one such segment (3429 Ohm at 0.5
um), a width below 0.5 um or off the grid, or a cell over 1 mm across raises ``RequestError``. The r3_cmc model
applies the card's temperature coefficients to the whole value, so unlike res_xhigh_po the value moves with the
corner's temperature: x 0.874 at 85 C and x 1.164 at -40 C against 27 C.

prim_sg13g2 draws its 1 MOhm cell at 0.5 um, the narrowest width, which gives the smallest cell: 22 segments of
13.94 um, predicted at 1,000,099 Ohm (0.0099 %) and 17.1 by 17.1 um in its ring. The bench reads the same value on
the schematic netlist. The kit's DRC deck (``run_drc.py`` with its extra rules, without the density rules, which
only a whole chip can meet) finds no violation in it, nor in a sweep of 95 requests from 0.5 to 100 um wide, and
its LVS deck matches it with the netlist that ``coqline.check.klayout_lvs`` writes for it. A 0.01 um error in the
drawn width moves the value by 2.4 % at 0.5 um against 1.1 % at 1 um, which no CI row sees, because the kit's
corners move only the sheet resistance.

Shield
------

``prim.shield`` draws a straight route of the net with a VSS shield ``space`` um away on each side and a VSS plate
on the metal above, which covers the route, both gaps and both side shields. Each side shield is one via wide and
is joined to the plate by a row of vias. The record holds ``added_fF``, what the shields add to the net over the
same route without them, and the boxes of every shield for the layout check. The figure is computed from Magic's
nominal coefficients in the kit's ``[capacitance]`` table, as Magic extracts the route: the plate's overlap and,
along each long edge, the sidewall coupling and the fringe up into the plate, less the fringe to the substrate
that the side shield blocks. In pytest it agrees with ``signoff extract`` within 20 % on met1, met2 and met3 at
several lengths, widths and spacings (within 1 % in every case tried).

On met2 at 0.3 um wide the shield adds 14.9, 12.4, 10.3 and 9.6 fF per 100 um at 0.3, 0.5, 1 and 2 um spacing, so
the ctia's input route stays under 30 fF up to about 200 um at 0.3 um spacing and 310 um at 2 um. Only met1, met2
and met3 can be shielded. Sizes that are not positive or are off the grid, a width or space below the layer's rule
(the wide-metal spacing included), a length too short for a via in each side shield, a layer without a metal
above it, and a net that is not a plain name or is VSS raise ``RequestError``.

signoff's LVS has nothing to compare in a cell without devices, so the signed-off cell ``shield_in`` is an input
route as a block draws one: 100 um of met2 at 0.3 um width and 0.5 um spacing (12.4 fF added) into the gate of
an NMOS whose source and body are the shield's VSS. A test extracts the shield alone and requires that every
piece of its metal is on IN or VSS and that the two stay apart.

Passive models
--------------

``coqline.sizing.passives.read(k, corner)`` reads the res_xhigh_po and cap_mim_m3_1 models from the files that a
deck includes at a CI corner or a crossing (``coqline.sim.Corner``), as signoff assembles them from the kit's
combined library. It gives a resistor's value as ngspice computes it, with the heads' temperature coefficient and
without the body's, and separately with the body's coefficient applied as its model card states, and a MIM
capacitor's value. In pytest an R_H of 500 Ohm (four units of 5.73 um) and a C_H of 2 pF read the same tau_H
factors from the models as from DC and AC runs within 0.5 %: x 1.287 at ss_hot and x 0.752 at ff_cold against
tt. With the body coefficient applied they are x 1.107 and x 0.875.

The combined library that signoff loads states the body's tc1 as -1.47e-3 - 5e-7 rs per K, which is -2.47e-3 at
the typical 2000 Ohm/sq (x 1.178 at -40 C and x 0.866 at 85 C against 27 C). The model in libs.ref states
-1.47e-3 at typical (x 1.110 and x 0.924), and that is the figure in the plan's review of the trim (T1). The
reader takes the combined library's, because it is the one that every signed-off run loads.

Guard-ring check
----------------

``python3 -m coqline.check.rings CELL.gds`` reads ``CELL.json`` beside the layout and, for every ring it lists,
requires the tap diffusion and the met1 inside the ring's band to each form one closed loop, the tap to lie in its
implant, and every device group of the ring's tap type to lie inside the loop. A missing or unreadable GDS, more
than one top cell, or a record without rings fails. ``make KIT=sky130A rings`` runs it on the ringed cells.

Signed-off cells
----------------

``make KIT=sky130A prim`` and ``make KIT=ihp-sg13g2 prim`` draw the cells below with the same calls, and
``signoff run signoff/prim_sky130.toml`` and ``signoff run signoff/prim_sg13g2.toml`` check them. Each figure is
from that kit's run (corners tt, ss_hot and ff_cold of its configuration), both ending in SIGNOFF PASS. The area is
signoff's LVS figure and the wiring its extracted capacitance. The ihp-sg13g2 cells are larger because the rows
keep 0.63 um from their taps and draw the tap strip under the tracks, its resistor is 0.5 um wide against 0.35 um,
and its MIM units are spaced for the metal5 density.

.. list-table::
   :header-rows: 1

   * - cell
     - call
     - sky130A area (um2)
     - sky130A wiring (fF)
     - ihp-sg13g2 area (um2)
     - ihp-sg13g2 wiring (fF)
   * - mos_nfet
     - ``mos(k, 1.0, 0.15, 4, 'nfet')``
     - 17.5
     - 4.1
     - 24.0
     - 4.0
   * - mos_pfet
     - ``mos(k, 1.0, 0.15, 4, 'pfet')``
     - 17.8
     - 5.9
     - 24.9
     - 4.6
   * - pair
     - ``pair(k, 2.0, 0.5, fingers=8, place='ABBA', dummies=2)``
     - 120.4
     - 25.9
     - 151.0
     - 29.5
   * - mirror
     - ``mirror(k, ratio=(1, 4), w=2.0, l=1.0)``
     - 108.7
     - 17.7
     - 133.8
     - 21.0
   * - pair_ring
     - ``guard_ring(k, around=pair, tap='p')``
     - 204.6
     - 26.2
     - 240.9
     - 29.6
   * - mirror_long
     - ``mirror(k, ratio=(3, 5), w=1.5, l=0.8)``
     - 216.0
     - 41.3
     - 269.6
     - 47.3
   * - mirror_pfet_nring
     - ``guard_ring(k, around=mirror(k, ratio=(1, 8), w=1.0, l=0.5, kind='pfet'), tap='n')``
     - 182.8
     - 44.9
     - 217.6
     - 23.9
   * - mirror_halfgrid
     - ``mirror(k, ratio=(3, 4), w=3.405, l=0.325)``
     - 96.6
     - 20.7
     - 123.2
     - 21.1
   * - cap_array
     - ``cap_array(k, unit_ff=250, groups=(1, 30))``
     - 10906
     - 531.7
     - 26386
     - 654.4
   * - res_serp
     - ``res_serp(k, ohms=1e6)``, at the narrowest width
     - 231.3
     - 12.3
     - 293.4
     - 48.2
   * - shield_in
     - 100 um of ``shield(k, net='IN')`` into an NMOS gate
     - 649.6
     - 25.9
     - 717.4
     - 29.1

.. list-table:: Figures of the specification's rows, from the same two runs
   :header-rows: 1

   * - row
     - limit
     - sky130A
     - ihp-sg13g2
   * - res_value_error at tt (%)
     - at most 2
     - 0.031
     - 0.0099
   * - cap_group_ratio_error, worst corner (%)
     - at most 1
     - 0.44 (ff_cold)
     - 0.089 (ff_cold)
   * - mirror_ratio_error, worst corner (%)
     - at most 2
     - below 1e-10
     - 0.00019 (ff_cold)
   * - pair_offset_sigma at tt, 30 samples (mV)
     - stretch, no limit
     - 1.73
     - 1.55

On ihp-sg13g2 the kit's own KLayout LVS deck also runs on every cell (``make KIT=ihp-sg13g2 klayout-lvs``), and
every cell matches there as in signoff's Magic and netgen. The two disagree on nothing, but they read dummies
differently. The deck keeps no device whose terminals all lie on one net, so the netlist it is given leaves out the
mirrors' and the capacitor array's shorted dummies, which signoff's LVS compares. The pair's dummies have their body
on B and stay in both.

mirror_long, mirror_pfet_nring and mirror_halfgrid guard the repairs of the held-out cases R3-1, R3-2 and R3-4
in signoff's DRC. The tap strip lies
within the band of the lower met2 tracks, so it added no area to the first five cells.

The mirror's ratio error at 20 uA with both drains at the diode voltage is below 1e-10 % at every corner after
extraction. Every unit is drawn alike, so at equal drain voltages only the end units' diffusion could differ, and
the dummies keep them alike. The bench was checked in pytest against a hand calculation. With the output drain
50 mV above the input, the error is ``g_ds dV / (4 I_in)`` from the output device's operating point (0.431 %
against 0.419 % simulated at tt). Drawn the other way round (4:1), the bench reads 93.75 %.

The capacitor array's group ratio error is 0.39 %, 0.34 % and 0.44 % at tt, ss_hot and ff_cold against a limit
of 1 %, and the resistor's error 0.031 % at tt against 2 %, both in the same run.

The pair's offset over 30 fixed-seed mismatch samples at tt has a sigma of 1.73 mV. With 8 um2 of gate per side,
Pelgrom's law (sigma = sqrt(2) A_VT / sqrt(W L)) puts that at an A_VT of 3.5 mV um per device. The same pair on
ihp-sg13g2 reads 1.55 mV, an A_VT of 3.1 mV um. The row is a stretch
row of the specification, with no limit.

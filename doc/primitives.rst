Primitives
==========

The primitives are the cells from which every block of coqline is built. Each call draws its cell with gdstk
from the kit's data file and returns a ``Cell`` that carries the gdstk cell, its pins (name, metal layer and box),
its SPICE subcircuit, the device groups it drew and the rings it drew. ``cell.write(folder)`` writes
``CELL.gds`` with every pin drawn and labelled on metal in the top cell, ``CELL.spice`` rendered from the request
by a jinja2 template, and ``CELL.json`` with the record that the checks read. No kit cell, PCell or macro is
copied or instanced.

The kit is loaded with ``coqline.kit('sky130A')``. A name other than ``sky130A`` or ``ihp-sg13g2`` raises
``KitError`` naming both, and so does a kit file that can't be read or lacks a section. ``ihp-sg13g2`` is a known
kit whose data file is not written yet, and it is refused with its own message.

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

A ring of the inner row's own tap type (a p ring around NMOS, an n ring around PMOS) is on that row's body net
(``B``, else the mirror's rail) and strapped in met1 to the row's end columns. A p ring around anything else is on
VSS and an n ring on VDD, each with a met1 pin of its own. A ring that would sit on a port of the inner cell
without being strapped to it is refused, since nothing in the ring cell could join the two. An n ring around a
cell of PMOS rows only shares their n-well, which is drawn across the whole ring. Around any other cell the n ring
has a well ring of its own, and ``space`` grows until that well keeps nwell.2a (1.27 um) from the inner wells and
diff/tap.9 (0.34 um) from n diffusion. The ring's record says which was drawn.

Requests outside the kit's device limits (sky130A: ``w >= 0.42`` and ``l`` from 0.15 to 100 um, the range of the
model bins), fingers wider than the taps can reach (28.41 um), sizes off the 5 nm grid, a pair of unequal widths (in
either order), an odd number of fingers or dummies in a pair, a ``place`` that does not hold A and B equally often,
a mirror ratio that is not two whole numbers of at least 1, and a ring around anything that is not a drawn cell
raise ``RequestError`` before anything is written. ``Kit.root()`` fails with ``KitError`` when ``PDK_ROOT`` is unset or holds no such kit, and the bench
runner then writes nothing.

Guard-ring check
----------------

``python3 -m coqline.check.rings CELL.gds`` reads ``CELL.json`` beside the layout and, for every ring it lists,
requires the tap diffusion and the met1 inside the ring's band to each form one closed loop, the tap to lie in its
implant, and every device group of the ring's tap type to lie inside the loop. A missing or unreadable GDS, more
than one top cell, or a record without rings fails. ``make KIT=sky130A rings`` runs it on the ringed cells.

Signed-off cells
----------------

``make KIT=sky130A prim`` draws the cells below, and ``signoff run signoff/prim_sky130.toml`` checks them. The
figures are from that run on the configuration prim_sky130 (corners tt, ss_hot and ff_cold).

.. list-table::
   :header-rows: 1

   * - cell
     - call
     - area (um2)
     - wiring (fF)
   * - mos_nfet
     - ``mos(k, 1.0, 0.15, 4, 'nfet')``
     - 17.5
     - 4.1
   * - mos_pfet
     - ``mos(k, 1.0, 0.15, 4, 'pfet')``
     - 17.8
     - 5.9
   * - pair
     - ``pair(k, 2.0, 0.5, fingers=8, place='ABBA', dummies=2)``
     - 120.4
     - 25.9
   * - mirror
     - ``mirror(k, ratio=(1, 4), w=2.0, l=1.0)``
     - 108.7
     - 17.7
   * - pair_ring
     - ``guard_ring(k, around=pair, tap='p')``
     - 204.6
     - 26.2
   * - mirror_long
     - ``mirror(k, ratio=(3, 5), w=1.5, l=0.8)``, a 38.75 um row
     - 216.0
     - 41.3
   * - mirror_pfet_nring
     - ``guard_ring(k, around=mirror(k, ratio=(1, 8), w=1.0, l=0.5, kind='pfet'), tap='n')``
     - 182.8
     - 44.9
   * - mirror_halfgrid
     - ``mirror(k, ratio=(3, 4), w=3.405, l=0.325)``
     - 96.6
     - 20.7

The last three guard the repairs of the held-out cases R3-1, R3-2 and R3-4 in signoff's DRC. The tap strip lies
within the band of the lower met2 tracks, so it added no area to the first five cells.

The mirror's ratio error at 20 uA with both drains at the diode voltage is below 1e-10 % at every corner after
extraction. Every unit is drawn alike, so at equal drain voltages only the end units' diffusion could differ, and
the dummies keep them alike. The bench was checked in pytest against a hand calculation. With the output drain
50 mV above the input, the error is ``g_ds dV / (4 I_in)`` from the output device's operating point (0.431 %
against 0.419 % simulated at tt). Drawn the other way round (4:1), the bench reads 93.75 %.

The pair's offset over 30 fixed-seed mismatch samples at tt has a sigma of 1.73 mV. With 8 um2 of gate per side,
Pelgrom's law (sigma = sqrt(2) A_VT / sqrt(W L)) puts that at an A_VT of 3.5 mV um per device. The row is a stretch
row of the specification, with no limit.

Charge amplifier (ctia)
=======================

The ctia is the receiver channel's amplifier: a capacitive-feedback transimpedance amplifier after Section II-A of
"A High-Sensitivity and Low-Walk Error LADAR Receiver for Military Application", followed by a C_H-R_H
differentiator, a second amplifier A2 and a complex pole pair. The APD's current flows into IN and is integrated on
C_F, so the preamplifier output PRE falls by Q/C_F. C_H and R_H differentiate PRE with tau_H = R_H C_H = 1 ns,
which removes the slow tail of R_F C_F (250 ns) and sets the recovery. A2 compares SH with VB2 and, with the pole
pair, gives a positive pulse on OUT whose peak is about 31 kOhm times a 5 ns input current at tt. This release
holds the schematic on sky130A. The layout and the ihp-sg13g2 version are not built yet (see
``signoff/pending``).

``coqline.blocks.ctia(k, cp_pf=2.5, cf_ff=250, ratio=30, ch_pf=2, rh_ohm=500)`` returns the block, and
``.write(folder)`` writes ``ctia.spice`` from the jinja2 template ``coqline/blocks/ctia.spice.j2`` with the sizes
of ``coqline.blocks.tia.default_sizes``. ``make KIT=sky130A ctia`` writes ``build/sky130A/ctia/ctia.spice``. A
value that is not positive, a ratio (the low-gain group in C_F units) that is not a whole number of at least 1, or a feedback unit narrower
than capm.1 raises ``RequestError`` before anything is written.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - IN
     - input
     - detector current; current into IN gives a positive pulse on OUT
   * - OUT
     - output
     - shaped pulse on its baseline (about 0.7 V on sky130A), drives 0.5 pF
   * - HG
     - input
     - high gain (C_F = 250 fF) at VDD, low gain (C_F = 31 x 250 fF) at VSS
   * - TRIM3 to TRIM0
     - input
     - static trim code of tau_H, set once per part at test; code 7 is nominal and code 0 the slowest
   * - IBIAS
     - input
     - 10 uA reference current into the block
   * - VDD, VSS
     - supply
     - 1.8 V on sky130A

PRE and SH are nets of the top level of the schematic, so benches probe them as ``v(xdut.pre)`` and
``v(xdut.sh)``.

Operation
---------

The preamplifier A1 has three inverting stages. The input stage is a current-reuse pair: the NMOS MN1 (335 um,
L = 0.25 um) under an NMOS cascode and the PMOS MP1 (450 um, L = 0.15 um) share 2.0 mA at the first-stage output
X. MP1's gate is AC-coupled from IN by 4 pF of MIM and biased through 500 kOhm from VB1. VB1 is set by a servo
that holds the drain of a 1:22.5 replica of MP1, fed a mirrored current, at the level of X, so the pair's current
follows IBIAS at every corner instead of the PMOS's drain voltage (DR14). The second stage (MN2, 0.3 mA) is
compensated by 3 pF with 250 Ohm in series from its output Y into the cascode node (indirect compensation). The
resistor puts a zero near the crossover, which the loop needs because C_H makes the output stage an integrator
below the C_H-R_H corner (design review C2). The class-A output stage (MP3 with a 0.3 mA sink) drives PRE, C_H and
the feedback network. C_F is one 250 fF MIM unit, and the low-gain group is 30 more behind an NMOS switch at IN. In
high gain a small switch holds the group's inner node at PRE, so it never floats. R_F is 1 MOhm of res_xhigh_po.

C_H is 2 pF of MIM and R_H is the trim network ``rh_trim`` from SH to VB2. On sky130A VB2 is VSS, which is the
quietest level there is and returns C_H's current with no impedance of its own (DR1), and the trim switches see
the full supply at their gates. A2 is a PMOS pair (675 um each, L = 0.25 um, 0.6 mA) whose inputs sit at 0 V, with
NMOS loads (120 um, L = 2 um) into node N1. The pole pair is a transimpedance stage from N1 to OUT: MO1 (100 um,
L = 0.5 um, 0.2 mA) with 2 kOhm from OUT back to N1 and 3 pF at N1, which gives a second-order low-pass near
126 MHz with a Q of 0.9 at tt. Every current is a mirror of IBIAS through gate lines filtered by 100 kOhm and
2 pF.

Trim of tau_H
-------------

R_H is a fixed section of 709 Ohm in parallel with four switched branches of 12.1, 5.9, 2.9 and 1.4 kOhm, each in
series with an NMOS switch to VB2, so R_H runs from 709 Ohm at code 0 to 369 Ohm at code 15, 499 Ohm at code 7. The
branch conductances are weighted for steps as even as one parallel network allows: the worst step is 5.8 % and
the worst quantisation 2.85 %. The reach (x 0.76 to x 1.34 of nominal R_H with a code to spare at each end) covers
the kit's process spread of R and C at 27 C. The fixed section keeps SH on a DC path whatever the code, and cutting
it raises R_H beyond the trim's reach.

A part is trimmed at test at 27 C and 1.8 V by choosing the code whose IN-to-OUT -3 dB frequency is nearest
117.8 MHz, the schematic's value at tt and code 7. Every ctia bench does the same before it measures: the shared
script ``benches/ctia/trim_search`` reads the corner's temperature and supply, sets 27 C and 1.8 V, finds the code
by successive approximation over the four bits, restores the corner and prints ``trim_code`` and ``trim_end``
(1 where the search ends on code 0 or 15). ``-D hold=mid`` holds code 7 instead, for the untrimmed view below.

Figures of the schematic
------------------------

The figures below are from ``make KIT=sky130A ctia`` and ``signoff run signoff/ctia_sky130.toml`` (trimmed) and
``signoff run signoff/ctia_sky130.toml -D hold=mid`` (code held at 7), on the schematic, with C_P = 2.5 pF.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
     - ss_hot, code 7
     - ff_cold, code 7
   * - trim code found
     -
     - 7
     - 15 (end)
     - 1
     - 7
     - 7
   * - bandwidth (MHz)
     - at least 100
     - 117.8
     - 104.9
     - 126.1
     - 96.7
     - 144.3
   * - input-referred noise (nA)
     - at most 30
     - 24.8
     - 28.3
     - 22.5
     - 24.5
     - 25.6
   * - transimpedance at OUT (kOhm)
     - 15 to 40
     - 31.2
     - 25.2
     - 37.7
     - 31.5
     - 29.9
   * - charge collection (%)
     - at least 98
     - 99.41
     - 99.60
     - 99.10
     - 99.60
     - 99.10
   * - supply current (mA)
     - at most 4
     - 3.58
     - 3.57
     - 3.58
     - 3.57
     - 3.58
   * - high-gain peaking of \|f Z_pre\| (dB)
     - at most 2
     - 1.01
     - 1.21
     - 0.63
     - 0.94
     - 0.85
   * - low-gain ringing of PRE (%)
     - at most 0.5
     - 0.023
     - 0.014
     - 0.030
     - 0.017
     - 0.029

Every row that these benches measure is met on the schematic at every CI corner once the part is trimmed. Held at
code 7, the bandwidth misses at ss_hot (96.7 MHz), which is the process spread that the trim exists for. The trim
ends on code 15 at ss_hot, because the pole pair is set by a kit resistor, MIM capacitors and MO1's
transconductance, which move with the corner while the trim moves only R_H (design review C8). Over the 16 codes
the band edge at tt moves from x 0.88 to x 1.06 of its value at code 7.

Pulse figures
-------------

The pulse bench searches each gain mode's linear range in at most five trials from the hand-calculated swing (0.4 V
of PRE on C_F for 5 ns: 20 uA in high gain and 620 uA in low gain), doubling while the peak lies within 5 % of the
straight line through the peak at 100 nA (3 uA in low gain) and halving the bracket after, and prints every trial.
The recovery is measured at the largest linear high-gain input. The ratio bench runs both gain modes on one sample,
switching HG without a reset. The figures are from ``signoff run signoff/ctia_sky130.toml`` on the schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
   * - gain ratio
     - 27 to 33
     - 30.0
     - 28.6
     - 29.9
   * - linear range, high gain (uA)
     - at least 10
     - 2.5
     - 2.5
     - 1.25
   * - linear range, low gain (uA)
     - at least 300
     - 77.5
     - 77.5
     - 77.5
   * - recovery at the largest linear input (ns)
     - at most 20
     - 9.7
     - 11.2
     - 7.8
   * - supply rejection at 10 MHz (dB), stretch
     - at least 30
     - -8.7
     - -6.9
     - -10.6

Both linear ranges miss. PRE and SH stay linear to 10 uA in high gain, but OUT compresses: the pole-pair stage's
pull-up must carry RO's current as OUT rises, so MO1's current and the stage's loop gain fall, and the
weak-inversion A2 pair adds about 2 %. In low gain A1's 0.3 mA output sink slews before 300 uA. The current that the
back end must deliver at the largest inputs is A2's own, about 0.2 mA, and the remedies studied so far (class-AB
stages in A1 and in the pole pair, more A2 current) held both ranges only by missing the noise row at ss_hot, the
supply or the low-gain phase margin (design review C11 and C14). Both rows are therefore listed as out of reach
with the best figures above. The supply rejection is poor because the input
PMOS's source is VDD while its gate follows IN (C13). The 20 fixed-seed mismatch samples of the
gain ratio at tt read 29.73 to 30.27.

``python doc/plots/ctia_pulse.py`` writes ``doc/plots/ctia_pulse.svg``: OUT at tt and code 7 for a 5 ns pulse of
10 uA in high gain and of 300 uA in low gain, the two ranges that the rows ask for, so both show their compression.

.. image:: plots/ctia_pulse.svg

Sizing model
------------

``python -m coqline.sizing.ctia --kit sky130A`` rebuilds the budget from the gm/Id tables
(``coqline/sizing/tables``, written by ``make KIT=sky130A gmid``), the kit's passive models and an operating point
of the schematic at each point. Its "part" view applies by hand what ngspice drops from res_xhigh_po: the body's
tempco (-2.47e-3 /K) and the body's thermal noise. The figures below are from that command.

.. list-table::
   :header-rows: 1

   * - point
     - code
     - noise (nA), part and bench view
     - bandwidth (MHz)
     - transimpedance (kOhm)
     - largest noise terms (nA)
   * - tt
     - 7
     - 25.1, 23.6
     - 112.1
     - 30.7
     - input pair 15.8, A2 loads 9.2, pole pair 9.0, shaper resistor 6.7
   * - ss_hot
     - 13
     - 31.1, 26.1
     - 105.9
     - 19.5
     - input pair 17.0, pole pair 14.6, A2 loads 13.2, A2 pair 9.3
   * - ff_cold
     - 1
     - 20.8, 21.7
     - 111.8
     - 49.3
     - input pair 14.1, second stage 6.8, A2 loads 6.0
   * - ss, 85 C, low R and C
     - 1
     - 31.5, 27.0
     - 125.5
     - 18.6
     - input pair 20.1, pole pair 13.6, A2 loads 10.5
   * - ff, -40 C, high R and C
     - 13
     - 19.5, 20.3
     - 102.2
     - 55.0
     - input pair 12.0, A2 loads 7.1, shaper resistor 6.2

The model holds its wanted margins (at most 27 nA, at least 110 MHz) at tt only on noise and bandwidth, and it
misses them at ss_hot and at the two crossings. At the hot points the noise is held up by the input pair and by
A2 with the pole pair, whose gain falls as RO cools down its tempco and the devices slow. The fast points read
above 40 kOhm because the hand tempco raises RO and R_H at -40 C. At tt the model's bench view reads 23.6 nA against the
noise bench's 24.8 nA and 112.1 MHz against the ac bench's 117.8 MHz, and ``tests/test_sizing.py`` holds each of
its noise terms within 25 % of its devices' .noise contributions. The supply current is 3.56 mA in the model and 3.58 mA in the
operating point at ff_cold, against 3.6 mA wanted and 4 mA allowed.

Power-up
--------

The pair's current is set by a servo whose gate line charges through 500 kOhm, so the supply current overshoots
while VB1 settles. From a 100 ns supply ramp the pair peaked at 5.0 mA (supply 6.2 mA) at tt and at 8.0 mA (supply
9.2 mA) at ff, 85 C and 1.98 V, within the first 3 to 4 us, and at ss, -40 C it rose without overshoot, in a
transient of ``tests/cases/ctia_start.sp`` run to 60 us at code 7. The supply feeding the channel must carry that
surge.

Limitations
-----------

* ngspice's gmin and source stepping fail on this circuit, so every bench finds its operating point by a 100 us
  transient in 10 ns steps from where source stepping stalls (``optran``), which signoff notes as a transient operating point (design
  review C4). At 100 ns steps some mismatch samples ended it in a wrong state (C12).
* No row is signed off before the layout exists. The linear ranges miss on the schematic and are listed as out of reach (see Pulse figures).
* ngspice drops the body tempco and the body's thermal noise of res_xhigh_po (design review P1 and C7), so the
  bench figures above miss up to 5 nA of noise at the hot points that the sizing model's part view carries.

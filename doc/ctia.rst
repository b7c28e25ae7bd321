Charge amplifier (ctia)
=======================

The ctia is the receiver channel's amplifier: a capacitive-feedback transimpedance amplifier after Section II-A of
"A High-Sensitivity and Low-Walk Error LADAR Receiver for Military Application", followed by a C_H-R_H
differentiator, a second amplifier A2 and a complex pole pair. The APD's current flows into IN and is integrated on
C_F, so the preamplifier output PRE falls by Q/C_F. C_H and R_H differentiate PRE with tau_H = R_H C_H = 1.2 ns,
which removes the slow tail of R_F C_F (250 ns) and sets the recovery. A2 compares SH with VB2 and, with the pole
pair, gives a positive pulse on OUT whose peak is about 28 kOhm times a 5 ns input current at tt. This release
holds the schematic on sky130A. The layout and the ihp-sg13g2 version are not built yet (see
``signoff/pending``).

``coqline.blocks.ctia(k, cp_pf=2.5, cf_ff=250, ratio=30, ch_pf=2, rh_ohm=600)`` returns the block, and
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
     - detector current; current into IN gives a positive pulse on OUT. A steady current into IN (dark current
       and background light) flows through R_F and lowers PRE from its 0.77 V by R_F times that current, 1 V per
       uA, so it must stay well under 0.77 uA.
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
     - 10 uA reference current into the block. Every bias current except A2's constant-gm tail is mirrored from
       it, so the supply current scales with IBIAS. The supply row is met at the CI corners with 10 uA (3.71 mA
       at tt).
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

C_H is 2 pF of MIM and R_H is the trim network ``rh_trim`` from SH to VB2, 633 Ohm at code 7 with an NMOS in
its fixed section that cancels most of the resistor's tempco (see Trim of tau_H). On sky130A VB2 is VSS, which is the
quietest level there is and returns C_H's current with no impedance of its own (DR1), and the trim switches see
the full supply at their gates. A2 is a PMOS pair (675 um each, L = 0.25 um) whose inputs sit at 0 V, with NMOS
loads (120 um, L = 2 um) into node N1. Its tail (MAT, 0.61 mA at tt) is mirrored 60:1 from the unit device of a
constant-gm loop: MGA is diode-connected, MGB is four times as wide with 7 kOhm of res_xhigh_po in its source, and
an NMOS mirror closes the loop, so the loop's gm goes as one over that resistor. The resistor is 1.41 um wide like
RO, so gm_A2 times RO, and with it the transimpedance, holds over process. The tail's gate line is filtered by
100 kOhm and 2 pF, because the loop's own noise otherwise reaches OUT. A three-device start-up pulls the loop's
gate down until the loop's NMOS carry current.

The pole pair is a push-pull transimpedance stage from N1 to OUT: MO1 (100 um, L = 0.5 um) pulls down, and MO2
(190 um, L = 0.5 um, 0.3 mA from PB) pulls up with its gate AC-coupled from N1 by 2 pF and biased through 500 kOhm,
so both push OUT the same way and the stage can carry RO's current as OUT rises. RO is 1.33 kOhm, and N1 carries 3 pF
plus the trim's share (see below), OUT 0.7 pF. Every other current is a mirror of IBIAS through gate lines filtered
by 100 kOhm and 2 pF.

Trim of tau_H
-------------

R_H is a fixed section in parallel with four switched branches, each in series with an NMOS switch to VB2, so R_H
runs from 925 Ohm at code 0 to 459 Ohm at code 15, 633 Ohm at code 7 (tau_H 1.27 ns with C_H's 2.0 pF). The branch
conductances are weighted for steps as even as one parallel network allows: the worst step is 6.3 % and the worst
quantisation 3.1 %. The reach (x 0.74 to x 1.36 of the network's nominal) covers the kit's process spread of R and
C at 27 C and the series NMOS's own process spread (below). The fixed section keeps SH on a DC path whatever the
code, and cutting it raises R_H beyond the trim's reach.

The fixed section is 525 Ohm of res_xhigh_po in series with an NMOS (4.95 um by 0.5 um, gate on VDD, 408 Ohm at
tt) with 20 kOhm of res_xhigh_po across it, so the NMOS takes 43 % of the fixed section and about 30 % of R_H at
code 7. The combined library gives the res_xhigh_po body -2.47e-3 /K (design review P1), so after a trim at 27 C R_H alone would be 13 %
low at 85 C and 17 % high at -40 C, which costs noise at ss_hot and bandwidth and transimpedance at ff_cold. The
NMOS's on-resistance rises with temperature (by x 1.40 from 27 to 85 C at ss and 1.62 V, x 0.68 to -40 C at ff and
1.98 V in a probe of one device), so it takes out most of that: in the sizing model's part view tau_H moves by
x 0.969 at ss_hot and x 0.965 at ff_cold from its trimmed value (design review C22). ngspice drops the body's
tempco and keeps the NMOS's, so the benches see tau_H move the other way, by about +8 % at ss_hot and -13 % at
ff_cold. The 20 kOhm keeps SH tied to VB2 while VDD is low (design review C23). ``ctia(k, rh_share=0)`` draws
R_H without the NMOS.

The pole pair follows the same code. Each TRIM bit held low hangs 0.2, 0.4, 0.8 or 1.6 pF of MIM from N1 on VDD
through a PMOS switch (5 um fingers, 2 to 16 of them), and a bit held high leaves its capacitor on a 200 kOhm bleed
to VDD, so no node floats. A faster code therefore speeds both R_H C_H and the pole pair, and the search ends inside
the range at every CI corner, where R_H alone could not move the band edge far enough at ss_hot (design review C8).

A part is trimmed at test at 27 C and 1.8 V by choosing the code whose IN-to-OUT -3 dB frequency is nearest
120.3 MHz, the schematic's value at tt and code 7 (the ac bench through ``coqline.sim`` with the code held at 7). Every ctia bench does the same before it measures: the shared
script ``benches/ctia/trim_search`` reads the corner's temperature and supply, sets 27 C and 1.8 V, finds the code
by successive approximation over the four bits, restores the corner and prints ``trim_code`` and ``trim_end``
(1 where the search ends on code 0 or 15). ``-D hold=mid`` holds code 7 instead, for the untrimmed view below.

Figures of the schematic
------------------------

The figures below are from ``make KIT=sky130A ctia`` and ``signoff run signoff/ctia_sky130.toml`` (trimmed), on
the schematic, with C_P = 2.5 pF, after R_H's NMOS went in (design review C22). The untrimmed view
(``-D hold=mid``) has not been run again on this back end. The 20 fixed-seed mismatch samples of the gain ratio at
tt read 30.35 to 30.68 in the same run.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
   * - trim code found
     -
     - 7
     - 12
     - 3
   * - bandwidth (MHz)
     - at least 100
     - 120.3
     - 113.2
     - 131.3
   * - input-referred noise (nA)
     - at most 30 (27 for noise_bench_margin)
     - 23.4
     - 25.7
     - 22.3
   * - transimpedance at OUT (kOhm)
     - 15 to 40
     - 29.0
     - 25.9
     - 29.5
   * - charge collection (%)
     - at least 98
     - 99.49
     - 99.75
     - 99.05
   * - supply current (mA)
     - at most 4
     - 3.71
     - 3.67
     - 3.70
   * - high-gain peaking of \|f Z_pre\| (dB)
     - at most 2
     - 0.99
     - 1.06
     - 0.76
   * - low-gain ringing of PRE (%)
     - at most 0.5
     - 0.025
     - 0.018
     - 0.032

Every row that these benches measure is met on the schematic at every CI corner, and the trim search ends inside
its range at all three. The supply is read from a short transient after the operating point, because an operating
point that ngspice takes from its transient fallback keeps the capacitors' currents of the transient's last step
(design review C17). At ss, 85 C with low R and C the supply reads 3.87 mA (a run of the op deck at that crossing
through ``coqline.sim``, not a signoff run). The supply rises with temperature and supply voltage, and the supply
row misses at ff, 85 C, 1.98 V with low R and C, a crossing outside the CI corners and outside the crossings run
(listed under release:crossings).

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
     - 30.5
     - 28.9
     - 31.0
   * - linear range, high gain (uA)
     - at least 10
     - 10.9
     - 11.9
     - 8.4
   * - linear range, low gain (uA)
     - at least 300
     - 155
     - under 300
     - 184
   * - recovery at the largest linear input (ns)
     - at most 20
     - 9.5
     - 10.5
     - 8.1
   * - supply rejection at 10 MHz (dB), stretch
     - at least 30
     - -8.1
     - -6.8
     - -8.5

The high-gain range is met at tt and ss_hot. At ff_cold 10 uA lies 5.1 % under the line (the pulse bench's trial
there), because A2's pair is deepest in weak inversion at -40 C, and more A2 current would raise the supply, whose
row already misses at ff, 85 C, 1.98 V with low R and C. R_H's NMOS lowered the transimpedance at ff_cold from 31.1
to 29.5 kOhm but left the range at 8.4 uA. This was the third recorded attempt (design review C11), so the row is
listed as out of reach with these figures. These are the CI corners' figures, and the range misses further at the
hot crossings with low R and C. In low gain A1's 0.3 mA class-A sink slews before 300 uA. At ss_hot the response
leaves the 5 % band below 300 uA and comes back into it above 300 uA, where the search stopped at 338 uA, so the
low-gain row misses at all three corners. The supply rejection is poor because the input PMOS's source is VDD while
its gate follows IN (C13).

``python doc/plots/ctia_pulse.py`` writes ``doc/plots/ctia_pulse.svg``: OUT at tt and code 7 for a 5 ns pulse of
10 uA in high gain and of 300 uA in low gain, the two ranges that the rows ask for, so both show their compression.

.. image:: plots/ctia_pulse.svg

Crossings
---------

``signoff/crossings/ctia_sky130.toml`` adds eight crossings to the project's configuration and its locked limits.
It lies outside ``signoff/``'s top level, so CI does not run it. The table is from one run outside CI, on the
schematic at the code that each bench's trim search found:

    signoff sim signoff/crossings/ctia_sky130.toml op ac noise ratio --corner CROSSINGS --schematic --samples 0 -j 2
    signoff sim signoff/crossings/ctia_sky130.toml op --corner CROSSINGS --schematic --samples 0 -j 4

where CROSSINGS is ss_cold_low_rc,ss_cold_high_rc,ff_hot_low_rc,ff_hot_high_rc,ss_hot_low_rc,ff_cold_high_rc,
sf_tt,fs_tt. The first run was stopped in its op bench, after its ac, noise and ratio benches had finished at all
eight; the second ran the op bench alone and read the same supply, to the printed digits, at the three crossings
that the first had reached. The charge, stability, pulse and psrr benches were not part of this run. The
search ended inside the range (trim_end = 0) at every crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - trim code
     - bandwidth (MHz)
     - noise (nA)
     - zt (kOhm)
     - supply (mA)
     - gain ratio
   * - ss, -40 C, 1.62 V, low R and C
     - 3
     - 120.7
     - 21.3
     - 20.6
     - 3.43
     - 7.4
   * - ss, -40 C, 1.62 V, high R and C
     - 12
     - 122.7
     - 23.0
     - 18.5
     - 3.33
     - 6.3
   * - ff, 85 C, 1.62 V, low R and C
     - 3
     - 105.1
     - 25.7
     - 30.3
     - 3.96
     - 29.6
   * - ff, 85 C, 1.62 V, high R and C
     - 13
     - 110.6
     - 28.1
     - 26.0
     - 3.75
     - 28.2
   * - ss, 85 C, 1.62 V, low R and C
     - 3
     - 108.7
     - 24.4
     - 29.9
     - 3.87
     - 30.4
   * - ff, -40 C, 1.98 V, high R and C
     - 13
     - 133.8
     - 23.5
     - 27.1
     - 3.55
     - 30.1
   * - sf, 27 C, 1.8 V
     - 8
     - 122.0
     - 24.0
     - 25.8
     - 3.65
     - 30.5
   * - fs, 27 C, 1.8 V
     - 6
     - 118.4
     - 23.0
     - 31.9
     - 3.77
     - 30.5

Of the rows that this run measured, two miss at the crossings, and both are listed under release:crossings:

* The gain ratio reads 6.3 and 7.4 at ss, -40 C and 1.62 V, against 27 to 33, because the group switch barely
  conducts there (design review C16, R4-4).
* The noise reads 28.1 nA at ff, 85 C, 1.62 V with high R and C. That is under the 30 nA of the noise row, but
  over the project's 27 nA bench margin (noise_bench_margin).

The supply reads 3.96 mA at ff, 85 C, 1.62 V with low R and C, under the 4 mA row but over the back end's 3.9 mA
aim, and 3.87 mA at ss, 85 C with low R and C. The supply rises with temperature and supply voltage, and the
supply row misses at ff, 85 C, 1.98 V with low R and C, a crossing outside these eight. The high-gain linear
range, which this run did not measure, misses further at the hot crossings with low R and C than at the CI
corners. Both are listed under release:crossings.

Gain-mode switching
-------------------

A change of HG moves charge into IN through the group switch MSW (150 um, L = 0.15 um, gate on HGB). At tt, with
the code held at 7, ``tests/cases/ctia_hg_step.sp`` lowers HG at 1 us and raises it again at 21 us, through
``coqline.sim`` as the HG-edge test of the ctia runs it. The charge is read from PRE's step 20 ns after each edge on
the new mode's feedback capacitance, and the settling times against 5 % of PRE's and OUT's baselines (0.77 V and
0.70 V), read 10 ns before the edge:

.. list-table::
   :header-rows: 1

   * - edge
     - PRE's step (mV)
     - charge into IN (fC)
     - PRE back within 5 %
     - OUT back within 5 %
   * - HG low (to low gain)
     - -23.8
     - +184 (on 7.75 pF)
     - never left
     - 5.5 ns
   * - HG high (to high gain)
     - +340
     - -85 (on 0.25 pF)
     - 582 ns
     - 11.9 ns

MSW's gate capacitance while it conducts is 141 fF at tt, so its channel holds about 145 fC above IN. Turning on,
all of it comes from IN, because the group joins IN through the switch; turning off, about half returns to IN. The
readings are 27 % and 17 % above those hand figures, about what the overlap capacitance adds. In high gain PRE's
step decays with R_F C_F (250 ns), so PRE takes 0.58 us to come back within 5 %, while OUT, behind C_H and R_H,
is back in 12 ns. A pulse that arrives within about 0.6 us of a change to high gain sees PRE off its baseline by
up to 0.34 V, which is most of PRE's swing, so the gain mode should be changed between shots.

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
   * - tt
     - 7
     - 24.4, 23.3
     - 116.0
     - 28.3
   * - ss_hot
     - 12
     - 29.4, 25.5
     - 116.0
     - 20.1
   * - ff_cold
     - 2
     - 21.0, 21.9
     - 113.4
     - 37.4
   * - ss, 85 C, low R and C
     - 3
     - 27.0, 24.2
     - 113.6
     - 24.3
   * - ff, -40 C, high R and C
     - 12
     - 21.7, 23.0
     - 115.4
     - 34.8

The part view meets the 30 nA, 105 MHz and 15 to 40 kOhm that the back end was asked to hold at every CI corner
and at both crossings, with the NMOS in R_H's fixed section (design review C22). Without it the same model read
32.1 nA at ss_hot and 40.6 kOhm and 103.1 MHz at ff_cold. It does not keep the model's own 10 % margins (27 nA and
110 MHz, DR5): 29.4 nA at ss_hot, where the largest terms are the input pair (18.6 nA, thermal), A2's loads
(11.5 nA) and the pole pair (10.2 nA). The model's codes are chosen on its own passives and differ by one from the
benches' at ss_hot and ff_cold. At tt its bench view reads 23.3 nA against the noise bench's 23.4 nA.
``--other-kit ihp-sg13g2`` prints the same back end on ihp-sg13g2's tables (design review R5-5): 12.9, 17.3 and
9.5 nA at tt, ss_hot and ff_cold, 34.5 nA with the plan's core figure at ss_hot, and 4.03 mA with its core, so the
form does not fit that kit as it is. That table scales R_H by the resistor's tempco alone, without the NMOS.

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

Design review
=============

The table below holds the findings of the plan's design review (DR1 to DR21 in "Design review of the architecture") and their status in this project. The fix is the one now in the plan, and the last column names the test or run that covers the finding. The primitives are built on both kits and the ctia as a schematic on sky130A, so many covering tests are named with the part of the work that will add them.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - covered by
   * - DR1
     - With R_H returned to a replica diode (330 to 670 Ohm with 10 pF), the impedance of VB2 adds to R_H below 300 MHz. The flat transimpedance rises to 6.7 to 12 kOhm, the -3 dB point falls to 14 to 47 MHz and recovery takes 31 ns.
     - serious
     - A2 is a differential pair with VB2 as its second input, so the impedance of VB2 is common mode and VB2 only has to be quiet.
     - On sky130A VB2 is VSS, so it has no impedance of its own (finding C1). tests/test_ctia.py drives a copy's VB2 with a small signal and requires OUT's common-mode response to stay at least 26 dB below SH's from 1 to 200 MHz. The bandwidth_high_gain row is met on the schematic at every CI corner; baseline_recovery comes with the pulse benches.
   * - DR2
     - Compensating low gain by the switch's series resistance puts a zero at 1/(2 pi R_on C_group) that lifts \|f Z_pre\| by 8 dB or more. With 1.4 kOhm the peaking reached 34 dB and the gain ratio fell to 4.
     - serious
     - The switch no longer compensates the loop. It is an NMOS sized from the low-gain rows (DR21), and its capacitance at IN is counted in C_T.
     - The group switch is a 150 um NMOS with a small shunt switch on the group's inner node. On the schematic the stability_high_gain row reads 0.63 to 1.21 dB, the stability_low_gain row 0.014 to 0.030 % and the gain_ratio row 28.6 to 30.0 at the CI corners (signoff run signoff/ctia_sky130.toml).
   * - DR3
     - A current-reuse stack fed by a current source needs 1.73 to 1.89 V at ss and 85 C, more than 1.62 V. A single NMOS input on ihp-sg13g2 needs 4.9 pF of C_T for 50 mS at 2.4 mA and gives 32 nA.
     - serious
     - A current-reuse pair on both kits without a tail source. The PMOS gate is AC-coupled from IN and biased from a replica of IBIAS.
     - The supply_current and noise rows at ss_hot on the schematic (3.57 mA, 28.3 nA), and tests/test_ctia.py's operating points of the pair at the three CI corners and at ss -40 C and ff 85 C, every saturation margin positive. ihp-sg13g2 comes with that kit's ctia.
   * - DR4
     - A BASE replica of the OUT baseline carries its own V_T mismatch times A2's gain, 7 to 22 mV sigma against a threshold of 3 to 20 mV. ITH flowing into BASE shifts it by about 8 mV more.
     - serious
     - No BASE. The discriminator AC-couples its input to its own V_R and hangs the ladder from V_R, so a shift of V_R moves the baseline and both thresholds together.
     - The threshold_ratio and offset_sigma rows, added with the discriminator, and a Monte Carlo figure of the input baseline against V_R, added with the Monte Carlo tool.
   * - DR5
     - Integrated as the noise bench integrates it, the first budget reads 32.5 nA at tt and 35 nA at ss_hot on sky130A and 40 nA on ihp-sg13g2. A2's noise is not filtered by C_H-R_H, 50 mS costs 0.75 pF of C_gg, the switch adds 0.25 pF and VB2 adds noise.
     - serious
     - A current-reuse gm of about 60 mS, a complex pole pair after the shaper, every term integrated by the sizing code and 10 % margin at every CI corner before layout starts.
     - The noise_input_referred row at every CI corner (24.8, 28.3 and 22.5 nA on the schematic) and tests/test_sizing.py, the sizing model's noise against the bench within 15 % at tt (4 % apart). The 10 % margin is held at tt and ff_cold, not at ss_hot (finding C7).
   * - DR6
     - A2 as a plain common source at a gm/Id of 8 compresses the gain by 6 to 10 % at 39 mV on SH, so the linear range is 5 to 6 uA instead of 10 uA.
     - serious
     - A2 is a differential pair, which stays within 1 % of linear at 40 mV.
     - The linear_input_high_gain row comes with the pulse benches; the A2 pair is a PMOS differential pair in the schematic.
   * - DR7
     - A guard-ring check that only looks for closed rings in the GDS misses a deleted input-stage ring while the outer ring is still closed.
     - serious
     - The check takes the expected rings and shields from the block's own record and requires every device group to lie inside a closed ring of its tap type.
     - The guard-ring check takes its rings from the cell's record, and its tests cover a single gap in the tap or the met1 and a missing or garbled GDS. One ring removed with the other in place and the two [[fault]] entries come with the ctia layout.
   * - DR8
     - With R_H opened, SH has no DC path. The operating point is singular and the bandwidth run crashes, which is no catch.
     - minor
     - The patched bench is run once before its entry is written. If it crashes, the entry stays pending with that reason, and nothing is added to the design for the fault's sake.
     - The two R_H [[fault]] entries (lvs and bandwidth_high_gain), added with the ctia layout.
   * - DR9
     - A C_F fault written as unit_ff = 125 halves the group as well, so the ratio stays 31 and nothing fails.
     - minor
     - The patch halves the group-1 unit alone, which takes the ratio to about 61.
     - The C_F [[fault]] entry, added with the ctia layout.
   * - DR10
     - Sized from the sheet resistance alone, four 1.41 um units give an R_H of 615 Ohm and 99 MHz at ss_hot, and an R_F of 20 narrow segments comes out 3 % high.
     - minor (serious for narrow units)
     - Resistors are sized from the kit's model with its end resistance and width bias, and R_H is drawn in wide units.
     - The res_value_error row (0.031 % after extraction at tt), and tests of res_serp's predicted value against DC runs of its netlist and of the bench against a hand calculation. R_H's wide units come with the ctia.
   * - DR11
     - Corner factors of tau_H were taken from assumed tempcos. On ihp-sg13g2 rhigh moves by about -0.23 %/K within +/-25 % corners, so the cold crossing with high R and C gives tau_H x 1.6 and about 88 MHz.
     - minor
     - The sizing code takes spreads and tempcos from the kit's models. The crossings are run before the corners close, and each miss becomes a row or is listed (see R2-1).
     - A test of the tau_H factor read from the sky130A models by coqline.sizing.passives against DC and AC runs at ss_hot and ff_cold. The bandwidth_high_gain row at ss_hot comes with the ctia sizing code, the ihp-sg13g2 reader with that kit's primitives, and the crossings report with the crossings study.
   * - DR12
     - The first bench plan needs about 82 transients of 200 ns at 10 ps per ctia configuration. A smaller proxy took 157 to 201 s each, about 900 CPU minutes for the two kits.
     - serious
     - Transients of at most 60 ns at 25 ps, both gain modes in one deck, a range search of at most five steps from the hand estimate, and a budget rewritten from the first timed extracted run.
     - The run time of every configuration as printed by the CI script. The budget is rewritten after the first timed extracted run, which comes with the ctia layout.
   * - DR13
     - Next-release items on the pending list block a release.
     - none
     - None, by design. The list holds every part that is not built, and no release is cut before they are.
     - The pending list, which every sign-off run reads and which stops a release while it holds an item.
   * - DR14
     - A plain diode-connected PMOS replica (1:24, L = 0.15 um, 100 uA) sits 0.1 to 0.3 V away from the pair's V_SD. The pair drew 2.16 mA at ss_hot and 2.69 mA at ff_cold for 2.4 mA nominal, and supply_current fails at ff_cold.
     - serious
     - The replica's drain follows the first-stage output node (a scaled stack replica or a servoed drain), and the sizing code prints the pair current at every corner.
     - A servoed stack replica in the schematic; tests/test_ctia.py holds the pair current within 10 % of tt at five points, and the sizing code's operating points read 2.039 to 2.049 mA at its five points.
   * - DR15
     - The budget left out stages 2 and 3 of A1. A three-stage core gave 31 to 40 nA at a first sizing, with the stage-2 device as large a term as the input pair, up to 12 nA from the nulling resistor and up to 15 nA from unfiltered bias replicas.
     - serious
     - Stage 2 at a few millisiemens with a short, wide gate and every bias gate RC-filtered. The sizing code reads each term from its schematic's .noise contributions (23 nA at tt in the same probe).
     - tests/test_sizing.py: each noise term of the sizing model (input pair, A2 pair, A2 loads, second stage, third stage, pole pair) against the schematic's .noise contributions, within 25 % (at most 9.3 % apart).
   * - DR16
     - A low-gain row on the peaking of \|f Z_pre\| reads 9 to 16 dB for any compensation from 2 to 200 pF, because the 7.75 pF of C_F passes the input current to the loaded output above about 70 MHz. A tenfold switched Miller capacitor made the low-gain loop slew (52 ns recovery against 5 ns).
     - serious
     - The low-gain loop is judged on a pulse response instead (PRE's ringing, DR18), and the switched Miller capacitor is only a fallback.
     - The stability_low_gain row, PRE's ringing after a 100 uA pulse in low gain, reads at most 0.030 % on the schematic, and the loop-gain test read 46 to 49 degrees in low gain on the first back end, 37 to 39 degrees once the template wrote the junctions (finding C20). No switched Miller capacitor is used. The gain_ratio row reads 28.6 to 30.0.
   * - DR17
     - In low gain at ss_hot with a plain Miller capacitor and stage 2 at 0.3 mA, 200 uA makes the first stage slew. C_c pulls stage 2 from 0.77 V to 0.41 V, the output stage turns off and PRE rises by 0.41 V, yet OUT still recovers in 7.8 ns.
     - serious
     - Indirect (cascode) compensation, or a second stage that sinks more than the Miller current (0.6 mA stayed linear to 300 uA). Low gain must stay linear up to 300 uA.
     - The linear_input_low_gain row, measured by the pulse bench: 77.5 uA at every CI corner, a miss against 300 uA, set by the back end's compression at OUT rather than by the preamplifier's slewing (finding C11).
   * - DR18
     - With C_c = 0.55 pF low gain rings at 1.44 GHz on PRE with a 9 ns decay, while OUT still recovers in 5 ns because the pole pair removes the ringing. A row on OUT passes a loop near oscillation.
     - serious
     - The low-gain row is PRE's peak-to-peak from 8 to 10 ns after a 100 uA pulse, at most 0.5 % of PRE's step, and the sizing tests read the phase margin from a loop-gain analysis.
     - The stability_low_gain row (at most 0.03 % on the schematic) and tests/test_ctia.py's loop gain by Tian's method in both modes at codes 0 and 15: 72 to 76 degrees in high gain and 46 to 49 degrees in low gain on the first back end, 37 to 39 degrees in low gain once the template wrote the junctions (finding C20).
   * - DR19
     - Slow devices at 85 C and 1.62 V with low R and C gave 3.55 dB of high-gain peaking and 34 nA, while both CI corners passed because their passives move with the devices.
     - serious
     - The sizing holds its margins at the crossings too, and a crossing that still misses a row is kept as a row or listed.
     - The crossings report before the corners close, added with the crossings study.
   * - DR20
     - The probe's stages 2 and 3 and its replicas drew 0.28, 0.39 and 0.24 mA against 0.25, 0.3 and 0.15 mA budgeted, and the core took 4.30 mA at ff_cold before A2.
     - serious
     - A class-A output stage, replica ratios that keep reference branches small, indirect compensation instead of more stage-2 current, and a current table rebuilt from measured branch currents at ff_cold.
     - The supply_current row at ff_cold (3.58 mA on the schematic) and tests/test_sizing.py's current table against an operating point at ff_cold, branch by branch within 10 %, except the servo's tail (finding C6).
   * - DR21
     - A 300 um transmission gate as group switch measures 79 Ohm at ss_hot on both kits, because IN sits at 0.52 to 0.74 V where its PMOS half barely conducts. Reaching 20 Ohm takes a 600 um NMOS with 0.56 to 0.67 pF on IN and 28 nA at ss_hot.
     - minor
     - An NMOS switch whose on-resistance is chosen from the low-gain rows (80 Ohm still recovered in 4.5 ns), with its measured capacitance counted in C_T.
     - The stability_low_gain row (at most 0.030 %) and the noise row (28.3 nA at ss_hot) on the schematic; the linear_input_low_gain row misses for another reason (finding C11). The switch's measured capacitance at IN is counted in the sizing model's C_T (3.98 pF at tt).

Second review
-------------

A second review read the plan and the specification again. Two of its cases hold and stay open until the parts they concern are built. The tau_H factors of R2-1 were simulated on the kit's rhigh and cap_cmim models against tt at 27 C.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - covered by
   * - R2-1
     - On ihp-sg13g2 an untrimmed tau_H moves from x 1.58 (wcs, -40 C) to x 0.60 (bcs, 85 C), while the CI corners reach only x 1.19 and x 0.80. Holding 110 MHz at the cold end takes about 0.75 ns nominal, which leaves 2 kOhm of transimpedance at the hot end and about 38 nA of noise against 30 nA in a scaling of the noise budget.
     - serious
     - Not built yet. The ctia on ihp-sg13g2 must hold its bandwidth and noise rows with their margins at both passive crossings. A per-process trim of R_H drawn as switched units is the candidate. After trimming only the temperature spread (x 1.16 to x 0.87) is left, and in the same scaling a 1.02 ns tau_H gives 110 MHz cold and 28 nA hot.
     - On sky130A the trim is built and every ctia bench searches its code at 27 C (tests/test_trim.py, tests/test_ctia.py). Benches at -40 C with wcs and at 85 C with bcs come with the ctia on ihp-sg13g2 and the crossings study; the case is on the pending list until then.
   * - R2-2
     - No row sets the transimpedance from IN to OUT. Every ctia row is a ratio, relative to its own peak or input-referred, so the ctia and the discriminator can each pass and still fail together.
     - serious
     - Not built yet. A row of the project's own configuration will bound the transimpedance at OUT over corners, proposed at 15 to 40 kOhm (about 25 kOhm nominal). The upper bound keeps 10 uA within 0.4 V at OUT, and the lower bound puts V_TH1 (20 mV) at no more than 1.3 uA of input. R_U and the ITH range are sized from it.
     - The transimpedance_out row of the project's configuration, met on the schematic at 25.2 to 37.7 kOhm, and tests/test_ctia.py's zt against tau_H / C_F times the SH-to-OUT gain (within 1 %). The channel bench that checks DET1 and DET2 comes with the discriminator.

The review's third case, a new mismatch sample at every reset, does not hold for a deck that sets its seed with ``.option seed``, because ngspice seeds again when it re-reads the deck and draws the same sample. The sign-off tool writes that option into every mismatch run, and the Monte Carlo tool must do the same. A deck without it, or with only ``set rndseed``, draws a new sample at each reset.

While the tau_H factors were simulated, res_xhigh_po on sky130A read 1476, 1478 and 1472 Ohm at -40, 27 and 85 C, although its model card gives about -0.25 %/K. ngspice applies a model's tc1 to a constant resistor but drops it where the value depends on v(), as it does in this model. The simulated sky130A tau_H factors are therefore x 1.29 (high) and x 0.75 (low) at every temperature, and the crossings study must say so.

Held-out primitive cases
------------------------

Primitive variants that the tests and configurations did not draw were built through the project's own calls and run through signoff's drc, lvs and pex on sky130 and through the ring check. Four cases failed, and each is now repaired and guarded by a signed-off cell or a test.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - covered by
   * - R3-1
     - ``mirror(k, ratio=(3, 5), w=1.5, l=0.8)`` failed LU.2 in Magic at nine places, because a row had body taps at its two ends only, so any row longer than about 30 um failed.
     - serious
     - Every row has a contacted tap strip along its whole length below the diffusion, joined to the end columns, and a second strip above the gate pads for fingers wider than 14.48 um. A finger wider than 28.41 um is refused. The strip is uniform along the row, so a common-centroid row keeps its centroid.
     - The signed-off cell mirror_long, and tests that read the largest distance from diffusion to a tap contact back from the GDS for rows just under and just over 30 um, for the widest finger, and for the long mirror with its centroid.
   * - R3-2
     - ``guard_ring(k, around=mirror(k, ratio=(1, 8), w=1.0, l=0.5, kind='pfet'), tap='n')`` failed nwell.2a in KLayout and Magic, because the ring's own well sat closer than 1.27 um to the mirror's well.
     - serious
     - An n ring around PMOS rows shares their well, drawn across the whole ring, and is on their body net and strapped to them. Around any other cell the ring keeps its own well ring and grows its space until that well is 1.27 um from the inner wells and 0.34 um from n diffusion.
     - The signed-off cell mirror_pfet_nring, and a test that checks the merged n-well for nwell.2a around PMOS, NMOS, mixed and p-ringed cells.
   * - R3-3
     - Two pairs of different sizes placed in one cell under the default name "pair" wrote one cell "pair", so the second instance became a copy of the first. A ring named like its inner cell wrote two cells of one name.
     - serious
     - Default names are made from the request. ``cell.write`` walks every cell under the top cell and fails with LayoutError, naming both requests, when two different cells share a name. Identical cells of one name are written once.
     - Tests that read two different pairs back from the GDS with their own widths, that expect the clash to fail (in both orders) and the ring named like its cell to fail, each writing nothing.
   * - R3-4
     - ``mirror(k, ratio=(3, 4), w=3.405, l=0.325)`` drew licon and mcon of 0.165 and 0.175 um and via1 of 0.145 and 0.155 um, because a cut centred on a half grid step was snapped edge by edge with round-half-even. It was found by a random draw of sixteen requests, of which fifteen were clean.
     - serious
     - Every cut is drawn by ``Cell.cut`` from a lower-left corner on the grid with its exact size, columns of cuts start on the grid step below their centre, and gate pads are centred on the grid.
     - The signed-off cell mirror_halfgrid, and a sweep of widths (0.425 to 3.405 um) and lengths (0.155 to 1.005 um) of odd grid steps that reads every licon, mcon and via1 back at its rule size on mos, pair, mirror and an n-ringed mirror.

Two random draws through the same calls, of 60 and 150 requests over mos, pair, mirror and rings (seeds 7 and 11, widths up to 28 um and lengths up to 5 um, requests that the calls refuse left out), passed signoff's drc and lvs on all 53 and 135 cells drawn. They were a score, run once outside CI, and gate nothing.

Passive primitives
------------------

The passive primitives on sky130A and the reader of the kit's passive models turned up three more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - covered by
   * - P1
     - The combined library that signoff loads states res_xhigh_po's body tc1 as -1.47e-3 - 5e-7 rs per K, -2.47e-3 at typical, so the real R_H is x 0.866 at 85 C and x 1.178 at -40 C from 27 C. The plan's review of the trim (T1) and its bandwidth figures use the libs.ref model's -1.47e-3 (x 0.924 and x 1.110), so the trimmed tau_H shrinks by about 13 % at 85 C, not 8 to 10 %, where noise at the hot corner already binds. ngspice drops the body's coefficient in either library.
     - serious
     - The sizing code takes the hand coefficient from the combined library through coqline.sizing.passives and applies it at the crossings. The plan's figures are in a document the project can't edit, so the case stands on the pending list under release:crossings.
     - A test that reads -2.47e-3 from the combined library and its factor at -40 C. The ctia sizing code must hold its margins with it.
   * - P2
     - signoff's LVS fails a cell whose schematic holds no device ("the schematic holds no device"), so a shield alone can't be signed off.
     - minor
     - The signed-off shield cell is an input route as a block draws one, 100 um of shielded met2 into an NMOS gate whose source and body are the shield's VSS, so LVS also proves the shield is on VSS and apart from IN.
     - The signed-off cell shield_in, and a test that extracts the shield alone and requires every piece of its metal on IN or VSS with the two apart.
   * - P3
     - With every trunk of the capacitor array on one side, each top trunk beside its bottom trunk, the extracted array coupled 6.4 fF between TOP1 and BOT1 and read a ratio error of 1.6 % against a limit of 1 %.
     - serious
     - Top wiring runs along the upper edge of each row to trunks on the left, bottom wiring along the lower edge to trunks on the right, and each track stops at its last unit. The extracted error is 0.34 to 0.44 %, most of it the 1.1 fF that TOP2 couples into BOT1 around the centre unit.
     - The cap_group_ratio_error row at every corner.

Primitives on ihp-sg13g2
------------------------

Drawing the same calls on ihp-sg13g2 changed the row drawer, which there has no li, no n implant and a pSD that
must enclose the PMOS gates. The signed-off cells of prim_sg13g2 and 16 variants of mos, pair, mirror, rings and
shields (fingers of 0.3 to 10 um, lengths of 0.13 to 10 um, 60 fingers in a row, double rings, shields on metal1 and
metal4), drawn once outside CI, went through signoff's drc and lvs. These cases failed, and each is repaired.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - covered by
   * - G1
     - A first draw kept the tap strip under the row without contacts, because metal1 over them would short the diffusion strips' metal1 that crosses it. Seven cells failed LU.d1 and LU.d in KLayout: a tie's active may run at most 6 um beyond a contact.
     - serious
     - The strip lies under the lowest met2 track with contacts and a metal1 bar, and no strip is drawn above a row. With four nets below it reaches fingers up to 17.09 um, beyond the models' 10 um.
     - prim_sg13g2's drc on every row cell; the tap-distance tests on both kits (tests/test_taps.py).
   * - G2
     - ``mos(k, 1.0, 0.15, 4, 'pfet')`` failed NW.c: the well's top edge was set by the n tap's enclosure (NW.e, 0.24 um), less than the 0.31 um that P+ active needs.
     - serious
     - The well reaches the larger of both above the row. On sky130A both are 0.18 um, so its cells are unchanged.
     - prim_sg13g2's drc on mos_pfet and mirror_pfet_nring.
   * - G3
     - ``mos(k, 0.15, 0.13)``, at the kit's own w_min, drew contacts beyond the active (Cnt.g): a 0.16 um contact 0.07 um inside the active needs 0.3 um.
     - minor
     - Rows refuse a finger narrower than its contact with a RequestError citing Cnt.a and Cnt.c. The kit's PCell widens the active at the contact, which the row drawer does not do.
     - tests/test_prim.py draws the narrowest contacted finger and refuses one grid step less, on both kits.
   * - G4
     - ``shield(k, layer='met4')`` raised KitError, because the kit file held Magic's coefficients only up to metal3.
     - minor
     - Metal4's coefficients from the kit's Magic extraction file. Metal5, under TopMetal1, is refused with a RequestError, because the shield's via naming has no via between them.
     - tests/test_shield.py shields every metal that has a metal above it on both kits and compares the added capacitance with Magic's.
   * - G5
     - The kit's KLayout LVS deck failed the four mirrors ("device sg13_lv_nmos L=1 W=4 only in the netlist"): it keeps no device whose terminals all lie on one net, while the layout draws the shorted dummies.
     - minor
     - The netlist given to the deck leaves such devices out. signoff's Magic and netgen LVS still compares them, and both LVS runs match on every cell.
     - make KIT=ihp-sg13g2 klayout-lvs in CI; tests/test_klayout_lvs.py on recorded reports.

Two random draws through the same calls on ihp-sg13g2, of 40 and 80 requests over mos, pair and mirror, about two in five of them drawn inside a p or n ring (seeds 13 and 29, widths from 0.3 to 10 um and lengths from 0.13 to 5 um, requests that the calls refuse left out), passed signoff's drc and lvs on all 120 cells. They were a score, run once outside CI, and gate nothing.

Review of the trim
------------------

The findings T1 to T7 of the trim's review, as they stand in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - covered by
   * - T1
     - The hand tempco covered R_H alone, though every res_xhigh_po in the signal path loses its body tempco in ngspice.
     - minor
     - The sizing code applies the combined library's body tempco (-2.47e-3 /K, finding P1) by hand to R_H, RO, RZ and R_F at every point it prints.
     - coqline.sizing.ctia's "part" view at five points, and tests/test_passives.py for the coefficient.
   * - T2
     - 3 bits at 9 % cannot span the kit's spread with room to spare.
     - serious
     - A 4-bit network of a fixed section and four weighted branches. Its worst step is 5.8 % and its worst quantisation 2.85 %, above the plan's 2.4 %, because no set of weights in one parallel network does better.
     - tests/test_trim.py: codes monotonic, the nearer code on either side of a step, end codes flagged, the held code; tests/test_ctia.py: the ctia's own band edge monotonic over all 16 codes.
   * - T3
     - The ihp-sg13g2 window of tau_H may be empty.
     - serious
     - Not built yet; it comes with the ctia on ihp-sg13g2.
     - The ihp-sg13g2 schematic step.
   * - T4
     - Cutting one of R_H's parallel units is brought back by the trim, so the R_H fault catches nothing.
     - serious
     - R_H keeps a fixed section (XRF in rh_trim, 709 Ohm); cutting it leaves 768 Ohm at code 15, beyond the trim's reach, with every node on a DC path. The trim_centred row holds code 7 at tt.
     - The trim_centred row (code 7 on the schematic); the R_H fault entries come with the layout.
   * - T5
     - Trim switches at VB2's level lose their drive at ss, -40 C and low supply.
     - serious (ihp-sg13g2)
     - On sky130A VB2 is VSS, so the switches see the full supply; each stays within 4 % of its branch at ss, -40 C and 1.62 V.
     - tests/test_trim.py and tests/test_ctia.py at that crossing (0.9 to 4.0 % in the ctia's network).
   * - T6, T7
     - The buffer must carry 0.45 V at OUT; the ihp-sg13g2 sizing must come before any layout.
     - minor
     - OUT can rise 0.83 V above its baseline at ss_hot before the pole pair's load leaves saturation (sizing code's headroom table); ihp-sg13g2 keeps its place in the order of work.
     - The linear_input_low_gain row comes with the pulse benches.

ctia schematic on sky130A
-------------------------

Simulating the ctia schematic over the CI corners, with a loop-gain test, a sizing model and the pulse benches beside it, turned up the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - covered by
   * - C1
     - VB2 from a resistive divider (7.8 kOhm with 10 pF) carries C_H's current, 8 times the input, so A2 sees a common-mode signal 15 times its differential one below a few MHz, and OUT read 21.6 kOhm at 1 MHz against 10.6 kOhm at 10 MHz.
     - serious
     - VB2 is VSS on sky130A. A2 is a PMOS pair whose inputs sit at 0 V, R_H returns to the ground directly, and the divider's current is saved.
     - tests/test_ctia.py's common-mode test (DR1).
   * - C2
     - The class-A output stage drives C_H, which makes it an integrator below the C_H-R_H corner, so the loop holds two integrators. \|f Z_pre\| peaked by 3.7 dB whatever the compensation capacitor.
     - serious
     - A resistor in series with the indirect compensation capacitor puts a zero near the crossover (3 pF with 250 Ohm).
     - The stability_high_gain row (0.63 to 1.21 dB); the loop-gain test (72 to 76 degrees).
   * - C3
     - With 2 pF and 350 Ohm the low-gain loop had 18 to 21 degrees of phase margin at 1.4 GHz, while the ringing row read below 0.1 % because the ringing died before its window; at the settled operating point PRE rang by 1.6 % at ss_hot.
     - serious
     - 3 pF with 250 Ohm: 46 to 49 degrees at 830 MHz on the first back end, at the cost of some high-gain speed, bought back by A2; 37 to 39 degrees with the junctions (finding C20).
     - The loop-gain test in low gain at codes 0 and 15; the stability_low_gain row.
   * - C4
     - ngspice's gmin and source stepping fail on this circuit, and its transient fallback can stop before the bias servo settles: 5.4 mA in the pair at ff, 85 C, and a drifting baseline that read zt as 29.0 kOhm instead of 27.7 at tt and hid the ringing of C3.
     - serious
     - Every bench and the sizing code find the operating point by a 100 us transient in 10 ns steps from where source stepping stalls (optran, C12), set again after the trim search's reset. signoff still notes a transient operating point on every bench.
     - tests/test_ctia.py's operating points and its start-up transient from zero at ss, -40 C, which must reach the operating point within 20 us.
   * - C5
     - Eq. (2) of "A High-Sensitivity and Low-Walk Error LADAR Receiver for Military Application" (Section II-A) reads 27 % above the transient's rise time, because this loop integrates onto C_H below the C_H-R_H corner and is not first-order.
     - minor
     - None: the sizing code prints eq. (2) beside the chain's own rise time, which agrees within 9 %.
     - tests/test_sizing.py, where the eq. (2) comparison is kept as a listed miss (strict xfail).
   * - C6
     - The servo's tail runs in triode at 0.07 to 0.1 V and carries 6.8 to 8.9 uA instead of 10 uA, as the plan warned.
     - minor
     - None yet; the servo still holds the pair within 0.5 % over the sizing code's five points.
     - tests/test_sizing.py, where the servo branch is kept as a listed miss (strict xfail).
   * - C7
     - ngspice drops the thermal noise of res_xhigh_po's body as it drops its tempco, so R_H's noise reads 1.2 nA instead of 6.7 nA at tt. With both put back by hand the sizing code reads 31.1 nA at ss_hot and 31.5 nA at slow devices, 85 C and low R and C, where the bench reads 28.3 nA: the bench can pass a part that fails.
     - serious
     - The noise bench is held at 27 nA by the project's noise_bench_margin row, the back end was redesigned (see "Back end on sky130A"), and an NMOS in R_H's fixed section opposes the body's tempco (C22). The bench reads 25.7 nA at ss_hot; the sizing model with the bodies' noise and tempco put back reads 29.4 nA at ss_hot and 27.0 nA at slow devices, 85 C and low R and C, under 30 but not under the model's own 27. The largest terms at ss_hot are the input pair (18.6 nA, thermal), A2's loads (11.5 nA) and the pole pair (10.2 nA).
     - The noise_bench_margin row (25.7 nA at ss_hot in signoff run signoff/ctia_sky130.toml); python -m coqline.sizing.ctia --kit sky130A; the noise row's pending entry.
   * - C8
     - The trim moves R_H only, while the pole pair (RO, MIM and MO1's transconductance) moves with the corner. Over the 16 codes the band edge moves only from x 0.88 to x 1.06, so the search ends on code 15 at ss_hot and on code 1 at ff_cold, and the part view misses the bandwidth at ss_hot (105.9 MHz) and slow devices cold with high R and C (102.2 MHz) and reads 49 to 55 kOhm at the fast corners.
     - serious
     - The pole pair's capacitance at N1 follows TRIM[3:0]: each bit held low hangs 0.2, 0.4, 0.8 or 1.6 pF of MIM on VDD through a PMOS switch, so a faster code speeds the pole pair with R_H. The search ends on codes 7, 12 and 3 at tt, ss_hot and ff_cold. With R_H's NMOS (C22) the part view reads 37.4 kOhm and 113.4 MHz at ff_cold, where it read 40.6 kOhm and 103.1 MHz while the body tempco raised R_H by 16 %.
     - tests/test_ctia.py (the search ends inside the range at each CI corner, and on code 15 with trim_end = 1 for a target of 400 MHz); the trim_centred row; the sizing model's part view.
   * - C9
     - A2's pair at L = 0.15 um left its drain 92 mV from its source at ss_hot, under its V_DSAT of 99 mV, so A2's gain fell 42 %.
     - serious
     - The pair at L = 0.25 um raises its source, and its drain now has 281 mV at ss_hot.
     - The sizing code's headroom table at every point.
   * - C10
     - The gain ratio reads 30.0 at tt against 31 from the kit model's capacitor sums, 3.7 % under, of which about 1 % is R_F's droop in high gain during the 5 ns pulse.
     - minor
     - None needed now: on the back end of "Back end on sky130A" the ratio reads 30.6 at tt, 1.3 % under the capacitor sums, and every CI corner reads 29.0 to 30.6.
     - tests/test_ratio.py, where the comparison with the capacitor sums, a listed miss on the first back end, now passes, and the swapped-mode reciprocal.
   * - C11
     - The linear ranges read 2.5 uA in high gain and 77.5 uA in low gain against 10 and 300 uA. In high gain PRE and SH stay linear and OUT compresses: the pole-pair stage's pull-up must carry RO's current as OUT rises, so MO1's current and the stage's loop gain fall (28 % at 10 uA), and the weak-inversion A2 pair adds about 2 % (1.6 % at tt and 2.5 % at ff_cold for 40 mV in a DC sweep of the pair). In low gain A1's class-A output sink of 0.3 mA slews first: PRE must sink 300 uA through C_F and 77 uA into C_H, and reads 18 % high at 300 uA.
     - serious
     - Third attempt, on the schematic: A2 on a constant-gm tail (0.61 mA at tt), a push-pull pole-pair stage (MO2's gate AC-coupled from N1) and RO of 1.33 kOhm. signoff run signoff/ctia_sky130.toml reads 10.9, 11.9 and 8.4 uA in high gain at tt, ss_hot and ff_cold, and 155 uA in low gain at tt. At ss_hot the low-gain response leaves the 5 % band below 300 uA and comes back into it above 300 uA, where the pulse bench's search stopped at 338 uA, so low gain misses there too. At ff_cold 10 uA lies 6 % under the line, because the pair is deepest in weak inversion at -40 C and the transimpedance is highest there (31 kOhm; 29.5 kOhm with R_H's NMOS of C22, which left the range at 8.4 uA). More A2 current would move it, but the supply row already misses at ff, 85 C, 1.98 V with low R and C (R5-1). With three attempts recorded, both rows are listed as out of reach with these figures. The low-gain range still waits for the class-AB A1 with its compensation redone (next issue). The first two studies: the first tried more pull-up current, a class-AB pull-up, a narrower A2 pair and a 0.5 to 0.8 mA output sink (best 8.4 uA and 310 uA at tt, 2.5 uA at ss_hot, with 31.5 to 34.2 nA). The second made A1's output stage class-AB and the pole pair push-pull with A2 at 0.9 mA, which met both ranges at 30.8 nA and 3.98 mA.
     - The linear_input_high_gain and linear_input_low_gain rows, listed as out of reach; tests/test_ctia.py's push-pull test at ff_cold, a listed miss (strict xfail).
   * - C12
     - In 8 of 20 mismatch samples at tt the ratio bench's operating point was lost after the trim search's reset: 4 runs aborted with ngspice's timestep too small and 4 read nonsense. Source stepping stalls near 70 % of the supply, where the bias servo leaves its rail, and the transient that then sets the operating point took 100 ns steps, in which newton put over 20 V across RO's body segments, where res_xhigh_po's voltage coefficient turns the body negative (-85 Ohm in one sample), and stayed there. A probe of the ratio bench's start on seeds 1 to 60 in both gain modes lost 16 of 120 runs at that step, 3 at 50 ns, 2 with the Gear method at 100 ns, and none at 30 ns or 10 ns at tt, nor at 30 ns at ss_hot and ff_cold. Power-up with supply ramps of 200 ns to 200 us, and VB1 forced to either rail for 5 us, returned every failing sample to the same operating point, so the circuit has no second state.
     - serious
     - Every ctia bench, test deck and the sizing code take the transient operating point in 10 ns steps. The gain modes are still switched by altering HG without a reset, which keeps the sample.
     - The gain_ratio_mismatch row on 20 fixed-seed samples.
   * - C13
     - The supply rejection at 10 MHz reads -8.7 dB at tt (-6.9 to -10.6 dB over the corners) against the 30 dB stretch goal: MP1's source is VDD while its gate follows IN through the coupling capacitor, so supply ripple is an input signal of the current-reuse pair.
     - minor (stretch row)
     - None yet.
     - The psrr_10mhz stretch row.
   * - C14
     - The back end sets much of the noise at ss_hot, where the plan budgeted 8 nA for A2. ngspice's own per-device contributions read, in nA of the 28.3 total (the noise bench at ss_hot, code 15, run through coqline.sim with a summary point added to its noise line): input NMOS 14.9, input PMOS 9.3, A2 loads 10.4 and 8.7, MO1 10.4, MO2 6.2, A2 pair 6.7 and 6.1, third stage 5.4. A2, its loads and the pole-pair stage together give about 20 nA. The pole-pair stage's share grows with its transconductance, because C_O1 must grow with the stage's loop gain to hold its Q.
     - serious
     - A2 on a constant-gm tail with its gate line RC-filtered, mirror loads of 5 um by 2 um, and a push-pull pole-pair stage. At ss_hot the back end (A2 pair 7.0, loads 10.2, tail 2.5, pole pair 7.7 nA by the sizing model's ngspice view, with R_H's NMOS of C22) is about 14.8 nA, against about 20 nA before.
     - The noise rows at ss_hot; tests/test_sizing.py compares the A2 pair, loads, tail and pole-pair terms with these contributions within 25 %.
   * - C15
     - Mismatch slows some parts beyond the trim's reach. Over 20 fixed-seed samples the search at tt ended anywhere from code 4 to 15 and OUT's baseline lay from 0.58 to 0.78 V, and at ss_hot 4 of the 19 samples that ran read 89.9 to 99.2 MHz (signoff sim signoff/ctia_sky130.toml ac --corner ss_hot --schematic --samples 20). The 20th, sample 16, was voided by an ngspice error while source stepping found the operating point of each trim trial: one newton step put about 3e203 V across XRF_11, a segment of R_F, in the kit's body expression (b.xdut.xrf_11.brbody). ngspice rejected the step and the figures were sound (the same node voltages to 10 digits with optran 1 0 1), but signoff voids any run with an error line.
     - serious
     - The pole pair now follows the trim code (C8). On the new back end with R_H's NMOS (C22) all 20 samples at ss_hot read 111.3 to 114.1 MHz, with the search ending on codes 11 to 14 (signoff sim signoff/ctia_sky130.toml ac --corner ss_hot --schematic --samples 20); before the NMOS they read 114.6 to 119.2 MHz on codes 11 to 15. The error of the old sample 16 is a solver event rather than a fault of the scripts, so nothing was changed for it.
     - The run named here, kept on the pending list under the bandwidth row.
   * - C16
     - At ss, -40 C and 1.62 V, a crossing outside the CI corners, the gain ratio reads 6.2 to 6.6 instead of 30, with a sane operating point. The low-gain group's NMOS switch MSW has its source at IN (0.82 V there) and its gate at VDD, so its V_GS of 0.80 V lies under its V_TH of 0.91 V, which the body effect raises at -40 C. Its conductance is 0.6 mS against 53.5 mS at tt, and the 7.5 pF group hangs off IN through it (the ratio bench at that crossing through coqline.sim, with an operating point printed after HG is lowered).
     - serious
     - None yet. A switch that stays on at the lowest supply and cold, such as a CMOS gate, a low-threshold device or a boosted gate, is the fix to try, with its capacitance at IN counted in the noise.
     - The crossings study, on the pending list as release:crossings.

Back end on sky130A
-------------------

The back end was redrawn against the plan's review of it (R4-1 to R4-5, R5-1 to R5-5 in "Review of the back-end plan"). A2 is a PMOS pair of 675 um (L = 0.25 um) whose tail is mirrored 60:1 from the unit of a constant-gm loop (MGA, MGB of four times its width with 7 kOhm of res_xhigh_po in its source, 1.41 um wide like RO, and an NMOS mirror), so gm_A2 goes as one over the loop's resistor and gm_A2 times RO holds over process. The pole-pair stage is push-pull: MO2's gate is AC-coupled from N1 by 2 pF and biased from PB through 500 kOhm. R_H is 633 Ohm at code 7 (tau_H 1.27 ns), its fixed section holding an NMOS that opposes the resistor's tempco (C22), and the trim target is 120.3 MHz. Figures are from signoff run signoff/ctia_sky130.toml on the schematic unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - covered by
   * - R4-1
     - The back end gave 20.6 nA of the 28.3 nA at ss_hot.
     - serious
     - A2's loads at 5 um by 2 um and the push-pull stage, A2's tail gate line filtered by 100 kOhm and 2 pF (unfiltered, the loop's own NMOS added 8 nA at ss_hot in a first try). The bench reads 23.4, 25.7 and 22.3 nA at tt, ss_hot and ff_cold with R_H's NMOS (C22).
     - The noise rows; tests/test_sizing.py's terms against .noise at tt.
   * - R4-2
     - The bench leaves out the res_xhigh_po bodies' noise and tempco.
     - serious
     - The noise_bench_margin row holds the bench at 27 nA (25.7 nA at ss_hot). With R_H's NMOS (C22) the part view reads at most 29.4 nA, at ss_hot, against 30, and 27.0 nA at slow devices, 85 C with low R and C.
     - The noise_bench_margin row; python -m coqline.sizing.ctia --kit sky130A.
   * - R4-3
     - The transimpedance spread let 10 uA compress at ff_cold.
     - serious
     - The constant-gm tail, and R_H's NMOS (C22). The bench's transimpedance spans 25.9 to 29.5 kOhm, the part view's 20.1 to 37.4 kOhm; 10 uA still reads 8.4 uA of range at ff_cold (finding C11).
     - The linear_input_high_gain row, listed as out of reach; tests/test_ctia.py's gm x RO test at -40, 27 and 85 C.
   * - R4-5
     - The trim ended on code 0 or 15 at six of eight crossings and at ss_hot.
     - serious
     - The pole pair's capacitance follows TRIM[3:0] (finding C8). Codes 7, 12 and 3 at the CI corners, and the search ends inside the range at all eight crossings of the crossings run (codes 3 to 13).
     - tests/test_ctia.py's search at each CI corner; the crossings run in "Crossings" of "Charge amplifier (ctia)".
   * - R5-1
     - A T/R tail raises the supply at 85 C with low R, and the supply also rises with VDD, so the supply row misses at ff, 85 C, 1.98 V with low R and C.
     - serious
     - None yet at that crossing. The tail is 0.61 mA at tt, which gives 3.71 mA at tt and 3.87 mA at ss, 85 C with low R and C. The crossings run reads 3.96 mA at ff, 85 C, 1.62 V with low R and C, the most of its eight crossings, which leave out ff, 85 C, 1.98 V.
     - The supply row at the CI corners; the crossings run in "Crossings" of "Charge amplifier (ctia)"; release:crossings on the pending list.
   * - R5-2
     - OUT's linear swing must reach 0.45 V at every corner.
     - serious
     - The push-pull stage leaves 0.76 V from OUT up to MO2's V_DSAT at ss_hot (the sizing model's headroom table), but A2's pair compresses first, so the range binds at ff_cold at 0.25 V of OUT (8.4 uA x 29.5 kOhm).
     - The linear-range rows; tests/test_ctia.py's push-pull test, a listed miss.
   * - R5-3
     - The template wrote no ad, as, pd or ps.
     - serious
     - The template writes each device's junctions from the row drawer's strips (coqline.prim.row.junctions, pd and ps with the gate edge, as permod = 1 and Magic expect).
     - tests/test_junctions.py against the drawn rows read back from their GDS.
   * - R5-5
     - The ihp-sg13g2 window was found with a noiseless back end.
     - serious
     - python -m coqline.sizing.ctia --kit sky130A --other-kit ihp-sg13g2 prints this back end on ihp-sg13g2's tables: 12.9, 17.3 and 9.5 nA at tt, ss_hot and ff_cold, 34.5 nA with the plan's core at ss_hot and 4.03 mA. The form does not fit there as it is: the pair's V_SD falls 132 mV short with VB2 at VSS, and the core leaves the back end 2.4 nA at ss_hot.
     - tests/test_backend.py.
   * - C17
     - The op bench read 6.55 mA at ff, -40 C, 1.98 V with high R and C (R4-6), and the sizing model's operating point 7.79 mA at ff_cold. An operating point that ngspice takes from its transient fallback keeps the capacitors' currents of the transient's last step (CC1 656 uA and CO3 310 uA in one run), so i(vdd) reads them too, while a transient started from the same point draws 3.80 mA and holds it.
     - serious
     - The op bench, the sizing model and the sizing test deck read the supply as the average of i(vdd) over 1 to 5 ns of a transient from the operating point.
     - The supply row; tests/test_sizing.py's branch currents at ff_cold.
   * - C18
     - The first constant-gm loop, with its wide device diode-connected, had a second state with GG at 0.06 V and the NMOS mirror in triode, which source stepping found at ff_cold, and a start-up whose pull-up beat its sense device at ff, -40 C, so the kick stayed on and the tail read 1.09 mA at high R.
     - serious
     - The unit device is the diode, the sense device is the loop's NMOS unit, and the start-up node reads 2 to 6 mV at every corner tried.
     - tests/test_ctia.py's gm x RO test; the sizing model's branch table (a2 bias against a2 bias resistor).
   * - C19
     - On the new back end, samples 10 and 11 of the gain ratio fell on a false operating point after the trim search and after HG was lowered: source stepping converged with IN at -0.8 V and R_F's body segments at hundreds of volts (the state of C12), so the ratio read 2652 and 0.005.
     - serious
     - The ratio bench takes the operating points of both measured transients from the transient alone (optran 0 0 0), and the pulse bench that of its low-gain search. Run on the two samples' decks, this gives 30.50 and 30.58. It costs a 100 us transient in 10 ns steps for each, a few minutes of CPU per ratio sample.
     - The gain_ratio_mismatch row.
   * - C20
     - With every device's junctions written into the schematic (R5-3), the low-gain loop's phase margin by Tian's method fell to 37.0 degrees at code 0 and 39.4 degrees at code 15 (crossover near 800 MHz), against 45 (tests/test_ctia.py). The high-gain loop and the stability rows still hold (1.14 dB, 0.033 %).
     - serious
     - None yet. A1's compensation (3 pF with 250 Ohm) must be redone for the junctions, together with the class-AB output stage that the low-gain range needs.
     - tests/test_ctia.py's loop-gain test in low gain, a listed miss (strict xfail).
   * - C21
     - VB2 reaches OUT as more than common mode at 200 MHz: OUT's response to SH and VB2T together is -22.1 dB of its response to SH alone, against -26 dB (DR1). A2's tail, 1.2 mm at L = 0.25 um to match the loop's unit, has less output impedance there than the old tail at L = 1 um. On sky130A VB2 is VSS, so no bench sees it.
     - minor
     - None yet. A longer tail and loop unit, or a cascode on the tail, is the fix to try.
     - tests/test_ctia.py's common-mode test, a listed miss (strict xfail).
   * - C22
     - The res_xhigh_po body's tempco, which ngspice drops, moved the trimmed tau_H by x 0.860 at ss_hot and x 1.164 at ff_cold in the sizing model's part view (the combined library's -2.47e-3 /K at typical, finding P1). The part view read 32.1 nA at ss_hot against 30, and 40.6 kOhm and 103.1 MHz at ff_cold against 40 kOhm and 105 MHz (python -m coqline.sizing.ctia --kit sky130A before this change).
     - serious
     - An NMOS (4.95 um by 0.5 um, gate on VDD, 408 Ohm at tt) takes 43 % of R_H's fixed section, about 30 % of R_H at code 7; its on-resistance rises with temperature where the body's falls. R_H is 640 Ohm nominal and the trim target 120.3 MHz, so code 7 stays the nominal. The part view's tau_H now moves by x 0.969 at ss_hot and x 0.965 at ff_cold. The NMOS's process spread widens the trim's reach to x 0.74 to x 1.36, so the worst step is 6.3 % and the worst quantisation 3.1 %, against 5.8 % and 2.8 % before. ngspice sees the NMOS's tempco alone, so the benches' tau_H rises 8 % at ss_hot and falls 13 % at ff_cold from the trimmed value.
     - tests/test_trim.py: R_H of every code at tt against the plan, at ss_hot and ff_cold against the sizing model's network (a second simulation), and at -40 and 85 C against a hand sum with the card's tempco; the steps test, a listed miss (strict xfail). The sizing model's part view at the CI corners and its two crossings.
   * - C23
     - With the NMOS of C22 alone in the fixed section, SH lost its DC path while source stepping held VDD low, and at ff_cold the ac bench's operating point after the trim search completed on a false state (OUT at -1.29 V, N1 at 3.10 V, i(vdd) at +138 mA): 1.16 MHz and 6.6 Ohm. A transient alone from that point (optran 0 0 0) found the right state at ff_cold but a dead one at ss_hot (VB1 at 1.77 V, X at 0.07 V), and newton from the code's 27 C point fell back to source stepping and the same false state.
     - serious
     - 20 kOhm of res_xhigh_po across the NMOS keeps SH on VB2 at any supply and takes 2 % off the NMOS's resistance. The benches keep their solver (source stepping, then the transient). coqline.sim also lost its 600 s limit on an ngspice run, which had ended a sizing run at ss_hot with a traceback; ngspice's own iteration counts bound a run.
     - The ac and noise benches at the CI corners in signoff run signoff/ctia_sky130.toml.
   * - C24
     - The pulse bench's search assumes the error grows with the input, so at ss_hot in low gain, where the response re-enters the 5 % band above 300 uA, it read 338 uA.
     - serious
     - None yet.
     - linear_input_low_gain's pending line.
   * - R4-6
     - The op bench read 6.55 mA at ff, -40 C, 1.98 V with high R and C while the transistors on VDD carried about 3.57 mA.
     - serious
     - Traced to the operating point taken from ngspice's transient fallback, whose capacitor currents i(vdd) read too (C17); the benches read the supply from a short transient. At that crossing the reading now matches the currents drawn from VDD.
     - tests/test_sizing.py: the supply reading against the sum of every current drawn from VDD in the same operating point, within 2 %, at that crossing and at tt.
   * - R4-7
     - cap_array(k, unit_ff=1e9) on sky130A drew a 225 MB GDS; a write into a path that is a file raised the system's error, and coqline prim --out DIR with DIR/pair a file wrote two cells before a traceback.
     - minor
     - A sky130A MIM unit is at most 30 um a side (the largest that the kit's own Magic generator of cap_mim_m3_1 draws) and an array's unit pitches, dummies included, at most 60,000 um2; both are refused with a RequestError naming the value, the second before placement where the units alone exceed it. Every cell's folder is checked before anything is written, and the CLI prints one line and exits 2.
     - tests/test_caps.py (a unit just inside and just past 30 um, the largest odd count of 1 pF units drawn and the next refused, a huge unit and a huge count); tests/test_writes.py.
   * - R4-4
     - The group switch MSW barely conducts at ss, -40 C and 1.62 V (V_GS 0.80 V against V_TH 0.91 V with the body effect), so the gain ratio reads 6.2 there (finding C16).
     - serious
     - None yet. A body tied to the switch's source takes the body effect off V_TH, which a hand estimate (body coefficient 0.4 V^0.5) puts near 0.77 V there, only 30 mV under V_GS, so it would need a gate boosted above VDD as well; neither was simulated or drawn. The crossing stays under release:crossings.
     - The crossings run in "Crossings" of "Charge amplifier (ctia)" (the gain ratio at ss, -40 C, 1.62 V).
   * - R5-4
     - A complementary switch does not help at ss, -40 C, 1.62 V: the PMOS sees 0.82 V of V_SG against a cold, body-biased threshold near 0.9 V.
     - serious
     - None yet, as R4-4.
     - As R4-4.

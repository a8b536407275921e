Design review table
===================

The plan was reviewed in five rounds. The first came before design work started. The second followed
the change of Ls to a one-turn loop and the sign-off route written for what signoff cannot carry. The third
took up the drift inside a process, the levers against it, and the elements that the command benches add to
signoff's netlist. The fourth took up the replica loop and its mismatch. The fifth took up the route by which the bit is
judged on its own extraction (rows 25 to 29). In the first round each finding was
worked through with small ngspice runs on the kit's models. In the second round the reviewer worked the
cases by arithmetic, and in the third and fourth the reviewer ran short ngspice cases with the kit's models.
Where a figure in rows 12 to 29 was rerun by the project, the row says so. Every other figure in those rows
is the reviewer's.

This table holds every finding with its failing case, its severity, the fix taken into the design and what
covers it now. A row whose cover is a later step of the plan names that step, and its item stays on
``signoff/pending`` until the step lands. No limit was eased for any finding.

Apart from the three rounds, a further reading of the plan and the specification added two cases, S1 and S2
below. We reran each with the shortest simulation that shows it (``make review-cases`` at commit 3b8d58b),
and both hold. Rows 12 and 14 take up the same two concerns.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 25 25 21

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Step spread over corners exceeds a 2-bit trim at mid-rail
     - high
     - At W1 = 400 um and mid-rail the centre of the step runs from 2.99 to 4.42 dB over the five corners
       with the kit's resistors, against 0.6 dB of trim range.
     - Size at VDD/2 and VDD/3 and take the highest bias at which every binding row closes. The trim LSB
       comes from the measured spread, and ``make calibrate`` fails when the spread exceeds 3 LSB.
     - The sizing study, ``make study`` at commit 7bd479c (``doc/sizing.md``). Each RF level was sized
       with the kit's models and run at the five corners and nine crossings. At VDD/2 no candidate
       closes, since M1 would need about 840 um to hold its share of the reference loss at ss_cold. At
       VDD/3 the untrimmed centre of the step runs from 3.44 to 4.32 dB (0.89 dB) against 3 LSB of
       0.93 dB, and with each corner's code the step stays within 3.83 to 4.12 dB. The gate of
       ``make calibrate`` on the spread waits for the trim issue (``lodestep:trim:calibration``).
   * - 2
     - rsil Rs drifts with temperature and breaks Eq. (1)
     - high
     - rsil's 3100 ppm/K moves Rs from 7.7 to 15.9 ohm over the corners, and the phase error reaches
       5.7 deg at ss_hot.
     - Rs, Rp and the trim segments are all rppd. ``segmented_resistor`` draws Rs in rppd.
     - The sizing study (``make study`` at commit 7bd479c), with rppd from cornerRES at every corner and
       crossing, including the res bcs and wcs crossings against the other MOS corner. The phase error
       stays at or below 1.06 deg over 5 to 20 GHz with each corner's code.
   * - 3
     - Series DC blocks lag the phase at 5 GHz
     - high
     - Two 4 pF blocks in series with the shunt arm give 1.7 to 2.4 deg at 5 GHz whatever Ls is.
     - One series block of at least 4 pF with M2's source on VSS, sized from the 5 GHz phase at cap bcs.
     - The sizing study (``make study`` at commit 7bd479c) sizes one 5.87 pF block (62.5 um square) and
       runs every corner and crossing a second time at cap bcs. The phase error over 5 to 20 GHz, 5 GHz
       included, stays at or below 1.06 deg. The sp bench will judge it again on the extracted bit.
   * - 4
     - Isolbox junction loads the switches at RF
     - high
     - With the n-ring tied to VDD the p-well to nBuLay junction puts 167 fF on M1, and the bit loses
       2.06 dB with up to 12.9 deg of phase error at tt.
     - nBuLay and the n-ring are fed from VDD through a high-value rhigh resistor, and the isolbox device is
       in the netlist that is simulated.
     - ``cells/rf_switch.spice`` (isolbox and feed resistor), and the DC test of row 6 that runs it.
       signoff's LVS refuses an isolbox line, so it compares ``cells/rf_switch_lvs.spice`` and its
       extraction has no well to nBuLay junction (``lodestep:tool:isolbox``). The kit's KLayout deck
       matches the full netlist in ``tests/test_kit_lvs.py``.
   * - 5
     - Isolbox model gives a false DC point with no error
     - high
     - A kit isolbox whose p-well is fed through 20 kohm settles near -8.4 V in ``op``, and ngspice reports
       nothing.
     - Every bench writes a ``.nodeset`` for each p-well and nBuLay node (``templates/nodesets.j2``), and
       ``lodestep.checks.well_voltages`` fails a run whose well nodes leave 0 to VDD.
     - ``tests/test_isolbox_nodeset.py``: the check fails the deck without the nodeset and passes it with
       the nodeset that the template writes. The check allows ngspice's own tolerance past each rail
       (reltol times the rail plus vntol, 1.321 mV above 1.32 V), since at ss, 1.32 V and -40 C the trim
       switches' n-rings settled 17 uV above VDD; -8.4 V and the -1.124 V of row 23 still fail
       (``tests/test_checks.py``), and that corner runs through the sp bench in ``tests/test_bit.py``.
   * - 6
     - Forward-biased bodies and the vertical NPN
     - high
     - With M2's body on its gate line the body-source junction is forward-biased by up to 0.85 V, and the
       n+/p-well/nBuLay NPN that this turns on is not modelled.
     - No body above its source or drain. Shunt and trim bodies go to VSS through high-value resistors, and
       M1's body swings between the RF DC level and 0 V.
     - ``tests/test_rf_switch_op.py``: ``rf_switch`` in both states at the five locked corners, failing when
       any junction is forward-biased by more than 0.3 V.
   * - 7
     - Thin-oxide overstress of the off shunt island
     - high
     - An off island at VDD with its gate at 0 V sees 1.60 V of Vgd at 5 dBm in a 10 GHz transient.
     - The off island sits at VDD/2 and M2's source on VSS. The DC bench of row 6 shows that an
       ``rf_switch`` with its drain-source resistor to VSS pulls a 100 kohm-fed island down to 0.07 to
       0.12 V, so M2 is drawn without that resistor or its island is fed from a lower impedance.
     - The p1db bench's own stress check, with tests just past 1.32 V (compression bench step). With the
       divider bias a switch that was on in the attenuating state had its gate at VDD and its channel at
       0 V, and the RF swing took a gate pair to 1.36 V at tt and 1.48 V at ff_hot. The drift issue moved
       the DC block under M2, so the island now sits at the RF level in both states and every on switch
       has its channel there. The worst oxide pair at 5 dBm is then 0.91 V over the five corners in both
       states (``make study`` at 082c40f, ``doc/sizing.md``), and the case at ff_hot in
       ``tests/test_p1db.py`` passes. The decode holds the trim lines low in the reference state. Closed.
   * - 8
     - Ls missing from the schematic cannot survive LVS and extraction
     - high
     - A trace that LVS sees as a wire leaves the uncompensated bit in the extracted netlist (up to 5.3 deg
       at tt), so neither the phase row nor the Ls-shorted fault can be judged.
     - Ls is an ``ls_trace`` device in both views, with its model through ``[spice] include``. The first
       straight trace crashed the kit's KLayout deck, to which signoff hands any inductor, so Ls is now a
       one-turn loop in the kit's inductor2 geometry.
     - signoff's lvs passes on the loop and compares its w and d. pex stays open as a tool item
       (``lodestep:review:ls_route``, ``att4db_bit:pex:ls_trace``), because Magic cannot extract the
       inductor and the project's own extraction is not built yet. The README's ``ls_trace`` section has
       what was run.
   * - 9
     - No Ls meets both slope and phase at W1 = 400 um
     - high
     - M1's 240 fF needs about 60 pH for phase, which tilts the step by up to 0.59 dB.
     - W1, Ls, the DC block and the trim LSB are sized together. W1 = 200 um with about 40 pH at VDD/3 met
       both allocations in the reviewed run.
     - The sizing study (``make study`` at commit 7bd479c) sized W1 at 160, 200 and 240 um with W2 and the
       trim switches, and chose each Ls from the loop sizes at every corner and crossing. The chosen point,
       W1 = 200 um with a 44.5 pH loop at VDD/3, keeps the step within 3.83 to 4.12 dB and the phase error
       at or below 1.06 deg. Loops of 50.9 pH and more leave 2 deg or more.
   * - 10
     - Silent extractor fallback
     - medium
     - A plan that uses klayout-pex where it runs and an own extractor otherwise would switch silently when
       the venv fails to build.
     - One extractor is named in the configuration, and its failure fails the run.
     - ``lodestep.extract`` is the named extractor (``make extract``, README section The bit extracted),
       after klayout-pex 0.6.12 delivered none of what the extractor must give (row 29). A missing
       extractor fails ``make extract``: klayout not on the path, or the kit's deck failing
       (``tests/test_extract.py``). signoff's configuration names its netlist in the sign-off issue.
   * - 11
     - Mutual inductance between the Ls arms
     - medium
     - Two collinear 80 um arms 5 um apart couple by about 9.5 pH, and the tt slope grows from 0.57 to
       0.81 dB with no model showing it.
     - The arms are now two loops, and ``lodestep.inductance`` sums Grover's mutual inductance over every
       pair of their segments. Side by side with 10 um of free space between their metal, loops of
       21 um couple by 1.9% of Ls, but the 23 um loops of the design point couple by 2.1%. The bit
       therefore keeps 15 um between them (1.3%, 0.60 pH), and the pair's mutual stays out of the model.
       In the ideal network it moves the phase by at most 0.09 deg (``doc/sizing.md``).
     - ``tests/test_inductance.py``: parallel, collinear and inclined mutuals against Grover's formulas
       worked out in the test and against Neumann's integral, and the pair of loops under 2% of Ls.
   * - 12
     - Wiring inductance of the RF path is seen by no gate
     - high
     - With two loops 25.6 um wide placed 10 um apart, RFIN and RFOUT end up 30 to 41 um apart. 41 um of
       6 um wide TopMetal2 in M1's branch comes to 23 pH, which is 57% of Ls and delays the reference
       state by 1.5 deg at 20 GHz. The project checked the 23 pH against Grover's formula. Our own probe
       shows that signoff refuses any ``L`` element in an own extracted netlist, so a bit that shows
       2.3 deg in signoff would in fact be at 3.8 deg, and a note in the datasheet would fail nothing.
     - Every RF-path wire stays in the signed netlist as a resistor of its own between named nodes, since
       signoff renumbers devices but keeps net names. The sp and p1db command benches read
       ``$SIGNOFF_NETLIST`` and put each wire's series inductance, taken from the extractor's side file, in
       series with that resistor, so every spec row is judged with the inductance present. Placement keeps
       M1's branch and the T path within about 7 pH of each other, and Ls is sized on the full netlist.
     - The same concern as case S1 below. Waits for the bit's layout and the sp and p1db command benches,
       where the added inductance is held against a hand sum of Grover's formula for one wire and the
       phase row runs at every corner. Open: ``lodestep:review:wiring_inductance``.
   * - 13
     - The bit's LVS stands as a 'tool:' row and blocks every release
     - high
     - Our own probe cell with an inductor beside an isolbox (mix_probe) gets an lvs ERROR in signoff.
       ``signoff run --release`` lets only spec rows that are out of reach stand, so the 'tool:' row for
       the bit's LVS stops every release. The plan had not said that the stand-in check fails CI.
     - The kit deck's LVS of the whole bit is an own check that fails CI. The gate-to-source short is
       planted in the bit as well, and this check must catch it. The plan now states that the release of
       the bit waits until signoff accepts an isolbox beside an inductor.
     - Waits for the bit's layout issue, which brings the kit-deck LVS of the whole bit as an own CI check
       and the gate-to-source short planted in the bit. Open: ``lodestep:review:bit_kit_lvs``.
   * - 14
     - One trim code per process leaves a residue above its allocation
     - medium
     - With one code per process the residue is half an LSB plus half the spread inside the process. By
       the reviewer's arithmetic it is 0.40 dB at mid-rail (1.4 dB spread, LSB at least 0.47 dB) and
       0.12 dB at VDD/3, against the 0.10 dB then allocated, and about 0.24 dB at ff with 1.08 V (an
       estimate from Ron against Vgs, not simulated). The 3 LSB gate passes all three. The project reran
       the drift with the plan's bias (drift case of the review probes, see row 17). At VDD/3 temperature
       moves the step by 0.00 dB at ss and -0.14 dB at ff, and supply by +0.41 dB at ss and -0.18 dB at
       ff, which leaves a residue of about 0.30 dB. The concern holds below mid-rail too. The statement of
       work also asks for the code that centres the step at each corner.
     - ``make calibrate`` writes the centring code of each corner and the code of each process. It fails
       when the step with the process's code, widened by the mismatch allocation, leaves the window at any
       corner or crossing of that process, and it reports the residue against its allocation. The step
       budget now gives 0.15 dB to slope and 0.15 dB to residue. The plan lists the levers against the
       drift in the order they are tried: a wider M1, an RF level that holds M1's overdrive over supply,
       and a replica-biased gate.
     - ``make calibrate`` (``lodestep.calibrate``, tests in ``tests/test_calibrate.py`` with a spread just
       past 3 LSB and a shared code 0.01 dB outside the widened window, both failing). At d4b472b it runs the
       five corners and the nine crossings: the untrimmed spread is 0.143 dB (2.4 LSB), every corner's step
       with its process's code lies within 3.90 to 4.10 dB, and the residue is at most 0.049 dB. Over the
       drift grid of ``doc/sizing.md`` it is 0.056 dB. Closed.
   * - 15
     - Junction stand-ins in the signed netlist defeat signoff's capacitance floor
     - medium
     - M1's isolbox (24.4 x 10.5 um) gives about 160 fF from p-well to nBuLay and 38 fF from nBuLay to
       substrate at its bias. Magic's IHP rules carry no well junctions, and Magic puts 100 to 200 fF of
       wiring capacitance on the bit. The stand-ins alone would then meet the floor of half of Magic's
       figure, even from an extractor that writes no wiring capacitance at all (reviewer's arithmetic).
     - The junction capacitors never enter the signed netlist. The command benches add them at the bias of
       each state, and signoff's floor judges the wiring alone.
     - Waits for the command benches, where the added capacitors are held against the isolbox device in an
       sp run at tt in both states. Open: ``lodestep:review:junction_caps``.
   * - 16
     - The loop is judged by its outline only, so a shorted Ls goes unseen
     - medium
     - The kit deck takes w, s and d from the loop's extent and leaves the metal inside the marker out of
       the nets. In our own probe (ind2bar_probe) a TopMetal2 bar across the two leads inside the marker
       passes signoff's drc and lvs unchanged, so an "Ls shorted" drawn in the layout is caught by nothing.
       The lead length is not read either, and the kit's 30 um leads carry about 15 of 46 pH.
     - Fixed leads of at least 10 um, stated in the model. An own layout check compares the TopMetal2
       inside every IND marker by XOR with the generator's drawing for that device. "Ls shorted" is planted
       twice, in the model for the spec's phase row and as the bar for the XOR check. The core row counts
       each loop at about 34 x 44 um.
     - Ls is now a one-turn TopMetal2 octagon in the kit's inductor2 geometry with fixed 10 um leads. The
       own IND XOR check ``lodestep.ind_xor`` (run as ``make ind-xor``, tests in
       ``tests/test_ind_xor.py``) covers the layout. The signoff fault ``ls_bar_inside_marker``
       (``tests/faults/ls_trace_bar.patch``) draws a TopMetal2 bar across the two leads inside the IND
       marker. signoff's drc and lvs pass that bar, and the XOR check catches it. The phase row will see
       "Ls shorted" in the model once the S-parameter bench exists (``lodestep:fault:ls_shorted``).
   * - 17
     - The drift figures were taken with the old bias
     - high
     - The deck behind the first drift figures tied each body to its gate line and held the off island at
       VDD, both of which rows 6 and 7 removed. At ss_cold M1's body sat at 1.08 V with the RF node at
       0.36 V. The project reran the drift with the plan's bias (drift case of the review probes). At VDD/3
       temperature moves the step by 0.00 dB at ss and -0.14 dB at ff, while supply moves it by +0.41 dB
       at ss, so supply dominates. Raising the RF level towards M1's zero-temperature-coefficient point
       makes the residue worse (about 0.5 dB at 0.46 VDD, with 1.98 dB of loss at ss_cold).
     - The drift figures in the plan and in the drift issue are the runs with the plan's bias. The
       zero-temperature-coefficient lever is dropped, and a lever that holds M1's overdrive over supply
       takes its place.
     - ``doc/sizing.md`` gives the drift of every process over -40 to 125 C and 1.08 to 1.32 V
       (``make study`` at 082c40f). At the VDD/3 divider candidate the residue with one code per process
       reached 0.763 dB. The replica loop, the third lever, holds every switch's on resistance to the rppd of
       Rs and Rp, which brings the worst residue to 0.056 dB against 0.15 dB. Closed.
   * - 18
     - A series element that tracks M1 closes the step but breaks the phase
     - high
     - In the reviewer's run an always-on NMOS in each arm at about 0.49 of M1's on resistance (about
       400 um wide) brings the residue to about 0.16 dB. Its floating gate and body bridge the channel,
       and the phase error at 20 GHz rises from 1.58 to 4.84 deg at ss_cold, with the spread over corners
       growing from 1.5 to 4.6 deg. The best Ls (60 pH) still leaves 2.88 deg and a 0.23 dB slope. A
       study that stops at the first lever that closes the step would have taken this element.
     - The element is removed from the levers. A lever counts only when every binding row holds at every
       corner and crossing, not the step alone.
     - ``doc/sizing.md`` records the three levers under that rule (``make study`` at 082c40f). A wider M1
       (300 um) leaves 0.634 dB of residue and misses the phase budget, and a diode drop below VDD leaves
       0.316 dB. The replica loop closes every schematic budget at every corner and crossing with 0.056 dB.
       Closed.
   * - 19
     - The stress check fails at ff on parts that have no 1.32 V rating
     - medium
     - At ff the supply is itself 1.32 V. In the reference state the n-ring follows the channel up to
       1.51 V at 0 dBm and 1.66 V at 5 dBm (reviewer's run). A check of every terminal pair of every device
       against 1.32 V would then fail every ff run on the rhigh feed resistor, whose junction ratings in
       the kit are far higher.
     - The 1.32 V limit applies to the thin-oxide MOS pairs (gate to source, drain and body, and drain to
       source). Junctions, resistor bodies and MIM capacitors are held to their own kit ratings.
     - ``tests/test_p1db.py`` holds a MOS pair at 1.33 V failing and an n-ring at 1.66 V passing, since the
       oxide check reads only the MOS terminals. The p1db sign-off bench prints the worst oxide pair of every
       MOS in the netlist and the junctions, MIM and resistors against the kit's own figures at every corner
       (README, Stress at 5 dBm). Taken over every MOS, the check found the body pull-down NMOS at 1.339 V
       at ff_hot, which a 200 kohm rhigh replaced. Closed.
   * - 20
     - The first mismatch figures came from a lucky seed set
     - high
     - Four sets of 30 seeds at tt (schematic, code 2) gave a step centre sigma of 0.130, 0.187, 0.203 and
       0.199 dB, and only seeds 1 to 30 held both 3 sigma edges (by 0.003 dB). Pooled over 120 samples the
       sigma is 0.183 dB and the RF level's 39 mV, and 2 samples leave 3.5 to 4.5 dB. With MOS mismatch
       alone the RF level's sigma divides among the mirror loads (37 mV), the input pair (18 mV), the replica
       (6.5 mV), the branch sources (1.5 mV) and the output device (0.3 mV). The project reproduced seeds
       1001 to 1030 at tt (0.187 dB, 41 mV).
     - The loop is sized from at least 120 pooled samples at tt and from its breakdown by device group,
       mirror loads first. The plan's figures are the pooled ones.
     - ``make mc SAMPLES=300`` at tt (``doc/mc.md``, commit a14623d) ran the sign-off sp bench on the
       schematic of the earlier loop: a sigma of the step's centre of 0.195 dB and of the RF level of 46 mV.
       The mismatch issue sized the bridge loop from 30-sample runs at tt and ss_cold for each attempt and
       from the breakdown by device group (``doc/sizing.md``, ``doc/mismatch.md``). With it ``make mc
       SAMPLES=300`` at tt gives 0.028 dB and 6.7 mV, and the edges 3.816 and 4.159 dB (on the tree of the commit that brings this text).
       Closed.
   * - 21
     - Monte Carlo judged only at tt, where the loop is least sensitive
     - high
     - The branch current is VDD less a PMOS Vsg across rhigh, so the replica's drop runs from 11.3 mV
       (ss_cold) to 33.4 mV (ff_hot), and a mV of offset moves the step by 0.106 dB at ss_cold against
       0.061 dB at tt. Seeds 1001 to 1030 at ss_cold (code 3) gave a centre sigma of 0.363 dB and 4 of 30
       samples outside the window, which the project reproduced. The locked Monte Carlo rows ran at tt
       only.
     - The locked step rows with 30 samples list all five corners. The first lever sets the branch current
       by a fraction of VDD across rppd, so that the drop is a resistor ratio, sized at ss_cold.
     - signoff's step_mc rows run 30 samples at each of the five corners on the schematic. With the earlier
       loop (``.ci/run`` at 9a2a59f) ss_cold missed both rows (3.286 and 4.894 dB) and ss_hot the upper one.
       The bridge loop drops about 40 mV at every corner (37.3 to 42.0 mV). With it every corner holds both
       rows, at worst 3.789 dB (ss_hot) and 4.225 dB (ss_cold), with a sigma of the step's centre of 0.025 to
       0.034 dB (README, Monte Carlo). Closed.
   * - 22
     - The listed levers cannot reach the 0.03 dB goal, and one makes it worse
     - medium
     - The replica finger alone gives 6.5 mV of RF level sigma at tt and 6.7 mV at ss_cold (0.032 and
       0.040 dB of step), because the kit draws each instance's own length variation, about 1.5% of its on
       resistance at any width. A narrower replica raises its share to 9.25 mV (0.045 dB). Common
       centroid acts on gradients, which the kit's Monte Carlo does not model.
     - The narrow replica is dropped. The replica becomes N separate 5 um instances with the current and
       reference scaled, and common centroid is drawn in the layout but counts for nothing in the
       simulated sigma.
     - The bridge loop has two separate 5 um replica fingers, each with its own top resistor and reference
       string. ``doc/sizing.md`` records each attempt with its figures and its shares by device group, and
       ``doc/mismatch.md`` gives the design point's full breakdown. With two fingers the
       replica's share of the RF level is 3.9 mV at tt and 4.0 mV at ss_cold (``make mismatch``), and the
       step centre's sigma is 0.029 dB at tt (120 seeds) and 0.034 dB at ss_cold (60 seeds), about the
       0.03 dB goal. Closed.
   * - 23
     - A fixed nodeset guess lands a Monte Carlo sample on the isolbox's false point
     - medium
     - Every well's nodeset was 0.4 VDD, 0.432 V at ss_cold, while the loop sits at 0.289 V. Sample 12 at
       ss_cold settled with the replica's well at -1.124 V and the RF level at 0.132 V, which the project
       reproduced.
       The well check failed the run, so nothing passed silently, but a Monte Carlo at ss would lose
       samples.
     - Every bench takes its nodesets from the end of a start-up from 0 V of its own corner and sample
       (``lodestep.bit.settled``), and fails when a node still moves by more than 1 mV over its last 1 us
       or when the bench's operating point lies more than 1 mV from it. The replica's well is tied to its
       source in the mismatch issue.
     - Every bench of the bit takes its nodesets from the end of the start-up. On the schematic of e029125,
       sample 12 at ss_cold now settles with the RF level at 0.301 V, where the fixed guess still fails, and
       on the present bit at 0.300 V (``tests/test_command.py``). No sample of the 150 in the sign-off run
       at 9a2a59f or of the 300 of ``make mc`` at a14623d was lost. The bridge loop ties each replica's
       well to its source, so it has no well node of its own. The attenuating state showed the same
       kind of point in the replica loop issue (ports 65 to 140 mV off the RF level, an nBuLay above VDD):
       the sp bench now runs a start-up for each state and code, sets nodesets on the nodes at the RF
       level too, and runs a run once more from gmin stepping when its operating point fails the checks.
       Closed.
   * - 24
     - The area table leaves out the loops' keep-out and the guard rings
     - low
     - The table counts the loops at their markers (4851 um2). With 10 um of free metal around each loop
       the pair's keep-out is about 113 x 56 um (1477 um2 more), and the five guard rings add about
       1170 um2, which brings the blocks to about 17100 um2 (86%) before routing. The 63.7 um DC block
       cannot sit in the keep-out.
     - The area budget holds the keep-out and the rings, and the bit's layout starts with a floorplan
       that puts the MIM over devices where the rules allow, before any lever grows the loop's amplifier.
     - Not built yet: the bit's layout issue (floorplan and the core rows). The bridge loop of the mismatch
       issue brings the blocks to 18180 um2 (91%) in ``doc/sizing.md``, with the loop's amplifier, bias, top
       resistors and Miller MIM counted at four times their device area (3546 um2, not drawn). With the
       keep-out and the rings that is about 20800 um2, past the core, so the floorplan must place the loop
       tighter than that estimate or over other blocks. The loop is now drawn (``att4db_loop``, the
       replica loop issue): 115.0 x 96.3 um, 11079 um2 with its replicas, strings and guard rings, where
       the estimate and the separately counted replicas and strings came to about 5100 um2. Each replica's
       ``rf_switch`` cell is 34 x 19 um, set by its 30.8 um nBuLay feed resistor, and the routing channel
       takes 17 um of the width. With the drawn loop the blocks come to 24064 um2 before keep-out,
       rings and routing (``make study-area``, section Area of ``doc/sizing.md``), past the 20000 um2 core, so the bit's floorplan must shrink the loop (fold the
       feed resistors, place the amplifier rows side by side, route over the resistors) or place it over
       other blocks. The bit is now drawn whole (``make build/gds/att4db_bit.gds``, README section The
       bit laid out): the DC block and the decoupling lie over the loop, the two loops keep 15 um
       between them and 10 um of free metal around them, and every isolbox has a closed ring. It is
       286.1 x 100.0 um. The loop (115.0 um) and the two loops with their keep-out (107.0 um) side by side
       already take 222 um, so no arrangement of the other blocks reaches 200 um; the README records the
       plan's three attempts. Height met; ``att4db_bit:spec:core_width`` stays open at 286.1 um until the
       loop is redrawn smaller.
   * - 25
     - The benches cannot run on a flat extraction
     - high
     - ``lodestep.flat`` refused every line but an X line, so wiring R and C stopped the p1db bench. The
       kit deck names the wells ``$26``, writes the isolbox by ``a=`` and ``p=``, the top resistors with
       ``m=2`` and the tail's eight segments as one, and the sp bench's start-up cannot find
       ``v(xbit.xloop.xreplica0.nring)`` in a flat netlist.
     - The named extractor writes the schematic's instance forms and a node table for every node that a
       bench reads, and fails by name when one is missing. ``lodestep.flat`` accepts R, C and L.
     - ``make extract`` writes each device as an X line, each isolbox by l and w, ``m`` written out and each
       segment as drawn, with the nets named by the schematic nets that the kit's deck pairs them with.
       The table ``NODES`` of ``lodestep/extract.py`` maps every bench node, and ``bit.sp`` and
       ``p1db.measure`` run under it (``bit.Names``). A test flattens a netlist with R, C and L lines
       (``tests/test_flat.py``), and one with an unmapped well node fails (``tests/test_extract.py``). The
       sp and p1db benches run on the extraction at tt (``make extract-check``, ``doc/extraction.md``).
       The wiring itself is the next issue's (``lodestep:extraction:rc``).
   * - 26
     - The kit deck's MOS lines carry no finger count
     - high
     - The deck writes M1 as ``W=200u AS= AD= PS= PD=`` with no ng, and the model makes no finger
       adjustment once AS is given. M1's off capacitance rises from 114.4 to 154.0 fF, and the phase error
       at tt from 0.85 to 1.62 deg.
     - The extractor writes each MOS with the PCell's finger count, and the extraction without its wiring
       reproduces the schematic's sp figures at tt within 0.01 dB and 0.1 deg.
     - Each MOS line carries the ng of the PCell that holds its fingers, and a count other than the
       PCell's fails. The comparison is a test and ``make extract-check``: every figure equal to the
       printed digits. The fault ``finger_count_dropped`` leaves out M1's count, which moves the phase error
       at tt to 2.62 deg, and fails the comparison. Closed.
   * - 27
     - CI time on a whole extraction passes 60 minutes
     - high
     - One sp run takes 5.3 CPU-s on the schematic and 29.4 CPU-s with only the loop extracted, which puts
       CI near 3900 to 4100 s on two cores.
     - The benches run a reduced extraction, shown equal to the full one at tt, and signoff moves to the
       extraction only after a measured two-core clean-clone run under 45 minutes.
     - Not built yet: the sign-off issue on the extraction. The extraction without wiring runs the sp bench
       at tt in 4.5 s against 4.9 s on the schematic.
   * - 28
     - The Rp fault leaves the extraction as it was
     - high
     - ``rp_missized`` rebuilds only ``cells/att4db_bit.spice``, so a bench on the extraction would read the
       unchanged netlist and the fault would not be caught.
     - The fault's build remakes the schematic, the layout, the deck's netlist, the extraction and the side
       file through one make target.
     - Not built yet: the sign-off issue on the extraction.
   * - 29
     - The extractor chosen by whether klayout-pex runs
     - medium
     - klayout-pex 0.6.12 writes no RF wires between named nodes and no inductance side file. Named because
       its 2.5D engine runs, it would leave the benches without about 63 pH of the T path.
     - klayout-pex is named only if it delivers everything the plan lists for the extractor.
     - klayout-pex was run with each engine that this machine can run (README section The bit extracted):
       the 2.5D engine stops on the inductor ("no mapping"), the field solver's binary is not installed,
       and Magic, with its version check relaxed, writes MOS fingers without ng, no isolbox and the arms
       joined through the inductor metal. ``lodestep.extract`` is named. The side file and the benches'
       failure without it come with the wiring (``lodestep:review:wiring_inductance``).
   * - 30
     - No document asks for AC-coupled ports
     - high
     - A port DC-coupled to 50 ohm at ground leaves the RF level, and the step fails.
     - The port table asks for a DC block or a neighbour at the RF level.
     - Closed.
   * - S1
     - Wiring inductance outside Ls is missing from the signed-off netlist
     - high
     - 40 pH of leads in M1's branch lags the reference state by 1.26 deg at 20 GHz, and 40 pH in the
       shunt arm's return leads the attenuating state by 0.74 deg (ideal network, ``make review-cases``).
       Together that is 2.0 deg against a 0.5 deg margin.
     - Rule for the bit's layout and extraction: every RF-path wire (M1's branch, the shunt arm and its
       ground return, the port leads) carries its inductance in the signed-off netlist, as an ``ls_trace``
       device or an equivalent, and Ls is sized with it present.
     - The bit is drawn, and its wiring is not in the benches yet. By a hand sum of Grover's bars the T
       path carries about 63 pH of TopMetal2 besides the loops and M1's branch about 35 pH, 28 pH apart
       against the 7 pH of the placement rule; the strap between the loops' inner leads (30 pH) is most of
       it (README section The bit laid out). Open: ``lodestep:miss:wiring_inductance``.
   * - S2
     - The trim code may differ between hot and cold on one die
     - high
     - At ss and mid-rail M1 (W = 200 um) is 123 ohm at -40 C and 41 ohm at 125 C, so the reference loss
       moves from 1.52 to 1.18 dB (0.34 dB) on one die. At VDD/3 the same move is 0.06 dB
       (``make review-cases``).
     - Rule for calibration: ``make calibrate`` chooses one code per process, shared by ss_cold and ss_hot
       and by ff_cold and ff_hot, and the sign-off bench runs with that shared code.
     - ``make calibrate`` at d4b472b gives each process one code (ss_cold and ss_hot code 3; ff_cold,
       ff_hot and ff_hot_1v08 code 1) and writes them to ``calibration/trim_codes.csv``, and
       ``lodestep.calibrate.code`` hands a corner its process's code. The sign-off sp and p1db benches run
       that code at every corner, and a corner missing from the table fails with its name
       (``tests/test_command.py``). Closed.

The reviewers of the second and third rounds also worked the following items and found no fault. These are
the reviewers' figures, and the project has not rerun them.

- The loop's resistance costs about 0.1 dB of step, and the model carries it.
- The loop's capacitance to substrate is about 6 fF, which gives under 0.2 deg.
- The junction bias was compared across the two states (8% and 1%).
- The junctions stay reverse-biased throughout at 5 dBm.
- The two loops couple by about 1% of Ls. The project's segment sum gives 1.9% with 10 um of free space
  between them (row 11).
- The core area holds with the loop at its drawn size. The bit as drawn here does not bear this out (row 24).
- A command bench can add series inductance to a wire, because signoff keeps element and net names in an
  own extracted netlist.
- Isolbox leakage is about 10 pA at 125 C.
- A replica loop that holds M1 at the on resistance of ss_cold (16.3 ohm at 200 um) gives about 1.25 dB of
  loss, inside the 1.5 dB that M1 and the shunt arm share.
- ss_cold showed no compression up to 14 dBm.

The stability and start-up of a replica loop were not analysed, since no loop is designed yet.

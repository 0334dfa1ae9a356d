Design review
=============

limber-flop is built around the controllable flip-flop of the paper "A Design
Methodology using Flip-Flops Controlled by PVT Variation Detection". Its plan was
reviewed before any design work, against the specification alone. Each finding was
worked as a concrete case, by reading the plan and by small ngspice runs on the
kit's models at schematic level without extraction, and the numbers below come from
those runs. Rows 13 to 15 were found on a second reading of the plan, and nothing
was simulated for them. Rows 16 to 19 come from a second review of the
controllable flip-flop's clocking, after its first build missed both SDC gain
rows: five clocking variants were run on the schematic at both corners of the
CI pair, and the plan was changed again. Row 20 was found by re-simulating holds of the committed
Liberty on the extracted netlists.

The plan was fixed as each row says. Where the part is not built yet, the fix is a
rule that the part must follow when it is built. A row reads "open" until its test
or run exists in the project. Rows 1, 10, 11, 12, 13, 19 and 20 are covered by tests and runs that
exist now. Rows 2, 5, 16 and 17 are covered in part, and the rest of their coverage is
still open.

.. list-table::
   :header-rows: 1
   :widths: 3 7 40 32 18

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - blocking
     - With SDC = 0 the gated clock inverter held Clk_d static, so Clk and Clk_d
       differed for half of every period. An SDC rise while CLK was high pulled the
       latch clock low for about 60 ps (tt) to 100 ps (ss), both latches opened and
       Q took D early. In the block SDC changes about 0.5 ns after the rising edge
       at tt and 1.1 to 1.5 ns after it at ss, so at ss it falls in the low phase
       once Tc is below about 2.5 ns.
     - The selector may switch only while its two inputs are equal. Either Clk_d
       runs freely, or SDC is latched while CLK is high and Clk_d =
       NAND(Clk_b, latched SDC) rests high. A window that remains becomes a setup
       or hold constraint on SDC, which never excuses a corrupted Q (row 13).
     - limber_sdcff_1 takes the second option without the SDC latch (row 16):
       ``clk_d`` = NAND(``clk_b``, SDC) rests high, and only the master's true
       clock is selected, so no SDC change pulls it low while CLK is high. The
       sdc_toggle spec row (D = !Q, both SDC directions, both CI corners, each
       at -40, 25 and 125 C) and signoff's logic check run in CI.
       ``tests/test_sdc_benches.py`` applies ``tests/faults/clk_d_rests_low.patch``
       (a NOR, so that ``clk_d`` rests low at SDC = 0) to a copy of the
       schematic and expects the bench to count corrupted samples. It counted
       none, because the master's pass nfet stays on ``clk_b``, so that case is
       a listed miss (``library:miss:clk_d_rests_low``, doc/sdcff.rst).
   * - 2
     - blocking
     - Many copies in one deck did not make characterisation cheap. 50 flip-flop
       copies took 103 s and 200 copies took 942 s, and ngspice needed 44 s to
       start a 1,000-device deck and 128 s for 2,000 devices. The planned D-to-CLK
       sweeps came to about 2,500 CPU-s with scalar constraints and about
       22,500 CPU-s with 3 x 3 tables, against 15 minutes for characterisation and
       60 minutes for CI.
     - A deck holds at most about 200 devices, and one ngspice process runs its
       trials in sequence (alterparam and reset, or alter). Constraints come from
       bisection with a fixed number of steps. Tables start at 5 x 5 for delay and
       2 x 2 for constraints, and the fine sweep runs at one point for the
       datasheet only. The budget is measured, with the core count, before any
       table grows.
     - ``limber/char`` runs one ngspice process a cell and corner with
       the cell once in its deck and every trial in sequence (``alter``), through
       a pool of one worker a core. A flip-flop runs in rounds, one process a
       round, and each of its constraint and pulse searches is a fixed 11-step
       bisection with 2 x 2 tables, which starts from the committed Liberty's
       answer and simulates only the lattice points it needs, with the same
       answer to the last digit. The fine sweep runs only in
       ``make datasheet``. ``make bench-char`` prints the trials and CPU
       seconds of each kind of measurement with the core count, and the budget
       note holds the measured figures. On a clean clone at ``ecd1ef6`` on
       2 cores, characterisation took 911 s, 11 s past the 15-minute line,
       signoff on the library 1,179 s, and the whole CI 40 minutes. Open: the
       2 ps constraint trials of row 20 cost four to six times what they did,
       and the flip-flops still to come would bring CI to about 60 minutes.
   * - 3
     - blocking
     - The fault "delay line one stage short" patched the block RTL, while the
       detector bench simulated its own fixed N stages. d did not change, no row
       went from pass to fail, and signoff's faults check would fail on a clean
       tree.
     - N is held once in the rule table, and the RTL chain and the detector bench
       are both generated from it. The bench reads the routed block, and the
       fault's build regenerates both.
     - Open. Planned: ``signoff run signoff/limber.toml --only faults``, in which
       the detector's tt delay row turns from pass to fail under the patch.
   * - 4
     - major
     - The chain was fed from the clock root, but the first detector flip-flop
       gets CLK through one or two buffer levels (kit buf_2, about 110 to 190 ps
       at tt and 240 to 370 ps at ss, where one stage is about 150 ps). With N = 6
       and Tc = 2.4 ns, two levels bring d at ss below Tc/2, so ss does not detect
       although the cell-level bench said it did.
     - The chain starts on the clock net that reaches that flip-flop's CLK pin,
       after any buffer. d is the arrival at D less the arrival at CLK, taken from
       the routed block with its parasitics.
     - Open. Planned: the detector bench on the routed block, and a cross-check of
       d against the Liberty sum along the routed chain less the insertion delay
       that OpenSTA reports.
   * - 5
     - major
     - If Clk_d replaces only one phase of the latch clocks, as a literal reading
       of Fig. 3 of the paper suggests, a falling D is still cut off by the
       undelayed phase. Schematic runs at tt gave falling-D setup moving only from
       40 to 30 ps while rising clock-to-Q grew from 165 to 295 ps. The Johnson
       stage-to-stage period went from 250 to 275 ps at tt and from 447 to 525 ps
       at ss, so SDC = 1 made the block slower.
     - Both phases are made from the selected clock. This is a deliberate
       difference from Fig. 3, and the datasheet states it. sdc_gain reports both
       data edges and binds the worse one.
     - In part. This fix was replaced by row 16, whose first build (both
       phases from the selected clock) is the "both latches" variant of the
       clocking study in doc/sdcff.rst. The sdc_gain spec rows report both D
       edges and bind the worse at both CI corners and three temperatures, and
       they stand in ``signoff/pending`` with the measured values. Open: the
       block's minimum periods under SDC = 0 and SDC = 1.
   * - 6
     - major
     - Letting the slower half of the 27-point grid detect put the threshold on
       tt_025C_1v80, which ranked 12th to 17th of 27 in three inverter-chain runs,
       with its neighbours 0.25% to 2% away. A clean decision at tt would need 30
       to 85 stages, and the margin would still be under the half-stage
       tolerance, leaving tt in the either-value band.
     - Tc/2 is placed near the geometric mean of d at tt and ss (about 1.2 to 1.3
       times d at tt), with at least half a stage of margin on each side. The
       27-point decision table is reported with the points inside the
       either-value band named, and it is not a goal.
     - Open. Planned: the detector spec rows at both CI corners, and judge tests
       with tt half a stage inside its window (pass) and just past it (fail).
   * - 7
     - major
     - One setup and one hold value cannot judge both windows. The kit's dfxtp_1
       has a setup of 103 ps for falling D and 51 ps for rising D at tt, and 346
       and 116 ps at ss. A judge given the rising value accepts tt 75 ps short of
       the falling bound, and a judge given the larger value fails a clean ss
       corner by 230 ps.
     - The judge takes setup and hold separately for rising and falling D,
       measured at the slews that D1 and CLK have in the block.
     - Open. Planned: a transistor run at one corner with D1 placed 20 ps either
       side of each bound, which must give the stated decision.
   * - 8
     - major
     - The planted cases covered only the two bounds of the detection window. A
       judge that used the paper's Tc/2 + th as the tt bound passed both and
       accepted tt at d = Tc/2, in the middle of the flip-flop's aperture.
     - One case is planted just past each of the four bounds, on the corner that
       it bounds, plus tt at d = Tc/2 and ss with d just over Tc (wrap). Each must
       fail while the other corner passes.
     - Open. Planned: judge unit tests.
   * - 9
     - major
     - The override inputs reached SDC through the mux with no flip-flop, so an
       override change could reach SDC at any phase of clk.
     - The mux is placed ahead of the second synchroniser flip-flop, so SDC
       changes only just after a rising edge of clk, under override too.
     - Open. Planned: OpenSTA timing of the SDC path in the block, in the run
       without case analysis on SDC (row 14).
   * - 10
     - major
     - Setup and hold of SDC by 10% push-out have no defined value, because the
       two modes are built to have nearly the same clock-to-Q (52.73 and 51.62 ps
       in Table I of the paper). A push-out search never crosses, or crosses at a
       point set by the load.
     - SDC setup is the latest change before a CLK edge, and SDC hold the earliest
       change after it, at which Q stays correct and clock-to-Q lies within 10% of
       the slower mode. A search that brackets nothing fails.
     - The characteriser scans SDC edges from 0.3 ns before to 0.3 ns after the
       CLK edge in 20 ps steps and bisects each side of any failing run, and a
       search whose ends do not bracket a change raises
       (``tests/test_sequential.py``, ``tests/test_sdc_constraints.py``). On
       limber_sdcff_1 as rebuilt for row 16 the scan found no window at either
       corner, so the Liberty has no SDC constraint. ``tests/test_sdc_crosscheck.py`` repeats the scan
       point nearest its limit (SDC falling 0.3 ns after CLK, Q falling, tt) in a
       deck of its own and holds it to the characteriser's value within 1%.
   * - 11
     - major
     - Pins centred on y = 0.34k and x = 0.46k sit half a pitch off the kit's
       tracks (met1 at y = 0.17 + 0.34k, li1 and met2 at x = 0.23 + 0.46k). A via
       on such a pin blocks two of the five met1 tracks, and pins at 0.34 and
       2.04 um cannot be reached past the rails.
     - Pins are centred on y = 0.17 + 0.34k (0.51 to 1.87 um) and
       x = 0.23 + 0.46k.
     - ``pin()`` in ``limber/layouts/template.py`` refuses a pin off these tracks
       (``tests/test_template.py``). ``make block`` routes the first block
       (``block/``) and ``block/drt_check.py`` stops it on any detailed-routing
       violation (``tests/test_block.py``). It ended with 0 violations, and
       signoff's routed check passes on it.
   * - 12
     - major
     - Magic extracts scnfet as sky130_fd_pr__nfet_01v8, which has no model bin
       under 0.42 um, so a 0.36 um nfet stops ngspice with "could not find a valid
       modelname". A one-device deck showed it.
     - Every nfet is 0.42 um or wider, although areaid.standardc would allow
       0.36 um.
     - ``FET_MIN_W = 420`` in ``limber/rules.py``, and the fingered-FET
       PCell refuses a narrower device (``tests/test_pcells.py``). The fet_drive
       spec row of ``signoff run signoff/pcells.toml`` simulates every FET sweep
       point in ngspice after extraction. Signoff's logic and arcs checks simulate
       the extracted netlist of every cell with logic at both corners, and each
       later cell joins them when it is added to ``signoff/limber.toml``.
   * - 13
     - blocking
     - With the latched-SDC option, CLK high and SDC = 0, SDC rises about 50 ps
       before CLK falls. The latch takes the change, but its output rises just
       after CLK has fallen, and the selector moves from CLK (low) to Clk_d, which
       stays high until the NAND responds. The latch clock gets an extra high
       pulse about one gate delay wide, which can load D = !Q into the slave. The
       fine sweep of sdc_toggle (plan, Sign-off configuration section) covered
       only the 200 ps after each edge, and with a 2 ns clock the 16 even phases
       are 125 ps apart, so the row can report 0 corrupt samples. Found on a
       second reading, not simulated.
     - sdc_toggle sweeps both SDC edges in 10 ps steps from at least 300 ps
       before to 300 ps after each CLK edge, in addition to the 16 even phases.
       Any corruption fails the row, and no Liberty constraint on SDC may excuse
       it.
     - The sdc_toggle spec row sweeps both SDC edges in 10 ps steps from 300 ps
       before to 300 ps after each CLK edge, besides the 16 even phases, at both
       CI corners and three temperatures. limber_sdcff_1 does not use the
       latched-SDC option.
   * - 14
     - major
     - The plan makes any remaining SDC window a Liberty constraint for OpenSTA
       to check in the block, but its only OpenSTA runs (plan, The routed block
       section) hold SDC at 0 or 1. A constant pin has no arrival time, so its
       setup and hold checks are dropped. If the second synchroniser flip-flop
       drives eight SDC pins at ss_n40C_1v62, SDC can arrive 900 ps after clk
       rises with Tc = 1.8 ns. It then changes at the falling edge, inside the
       forbidden window, and the divider can corrupt. The minimum-period report
       shows nothing, hold is not checked, and no run times the block at the
       detector's Tc, while DRC, LVS and every spec row still pass. Found on a
       second reading, not simulated.
     - Besides the minimum-period reports under ``set_case_analysis`` SDC = 0 and
       SDC = 1, OpenSTA runs at both CI corners with the detector's clock period
       and no case analysis on SDC. Any setup, hold or SDC-constraint violation
       in that run fails CI. The gain report stays ungated.
     - Open. Planned: the OpenSTA run without case analysis, gating CI.
   * - 15
     - major
     - The bounds at Tc/2 depend on the falling edge of the delayed clock, but d
       (plan, The detector section) is one arrival difference with no edge named.
       At tt with Tc = 3000 ps, 12 stages and tsu_fall = 60 ps, the no-detection
       bound is 1440 ps. Wire load on the last inverter of each stage makes a
       rising edge take 114 ps a stage and a falling edge 121 ps. On the rising
       edge d = 1368 ps and the margin of 72 ps (0.63 stage) passes, but the
       falling edge takes 1452 ps, inside the either-value band, so typical
       silicon may assert SDC. Duty-cycle distortion in the clock buffer adds to
       the error, and the cross-check places D1 directly, so it cannot show this.
       Found on a second reading, not simulated.
     - The detector measures the falling-edge delay of the delayed clock for the
       two bounds at Tc/2 and the rising-edge delay for the other two. The clock
       low time measured at the chain's input takes the place of Tc/2.
     - Open. Planned: the detector bench reporting both edge delays and the low
       time, and judge tests in which the two edges fall on opposite sides of a
       bound.
   * - 16
     - blocking
     - With both latches on the selected clock (the fix of row 5), SDC = 1 only
       shifted the whole flip-flop in time: after extraction the D-to-Q ratio was
       1.02 to 1.12 and the clock-to-Q ratio 1.51 to 1.61, against 0.9 and 1.0.
       The master alone on the selected clock, with Clk_d = NAND(Clk_b, SDC) and
       a master clock inverter, gave 0.92 to 0.99 and 1.20 to 1.22 on the
       schematic, but a window of three gate delays, and at SDC = 0 it took a
       late-rising D 75 ps after the edge at ss.
     - Only the master moves with SDC. Clk_d is a NAND of Clk_b and SDC resting
       high, with no SDC latch. The window is held well short of the least
       clock-to-Q, and the two latch clocks are matched at SDC = 0.
       limber_dffrs_1 is built the same way with a fixed Clk_d.
     - In part. ``make clocking-study`` (``python3 -m limber.clocking_study``)
       ran eight variants on the schematic at both CI corners, the last at
       ``b7344b6``, and limber_sdcff_1 is rebuilt on the master's true clock
       alone on the selector, its complement on ``clk_b`` and the slave through
       an always-on gate equal to the selector. After extraction the keeper of
       the rule's choice fought D at the falling CLK edge at SDC = 1, so the
       built cell adds a third keeper nfet on ``clk_s``
       (``tests/test_d_pull.py``, doc/sdcff.rst). The sdc_gain, sdc_shift_skew and sdc_toggle spec rows
       run in CI, and the planted ``clk_d`` resting low is a listed miss
       (row 1). Open: limber_dffrs_1 (not built).
   * - 17
     - blocking
     - A window of two or three gate delays raced: a chain of three flip-flops,
       each Q wired straight to the next D and each later stage clocked later,
       took a wrong bit at 50 ps of skew at tt (the two-inverter limber_dffrs_1
       and the master-only limber_sdcff_1 at SDC = 1), and limber_dffrs_1 at
       35 ps at ff_n40C_1v98.
     - The window is held to about one gate delay. sdc_shift_skew and
       dffrs_shift_skew require no wrong sample in such a chain at 50 ps of
       skew, at both CI corners and three temperatures, limber_sdcff_1 in both
       modes, and the corner grid reports the fast corner.
     - In part. The sdc_shift bench (``benches/sdc_shift.py``) runs the
       sdc_shift_skew row in CI, and ``python3 -m limber.shift`` runs it at
       ff_n40C_1v98 (doc/sdcff.rst). The clocking study ran the chain on every
       variant, and two of the eight failed it. ``tests/test_shift.py`` tests
       the judge. Open: dffrs_shift_skew (limber_dffrs_1 not built) and the
       block's hold checks (block not built).
   * - 18
     - blocking
     - The OpenSTA run with SDC free (the fix of row 14) enabled every
       conditional arc it could not evaluate, so it paired the SDC = 0
       clock-to-Q with the SDC = 1 hold and reported -25 ps of hold slack on a
       path that can not occur, while the case-analysis runs gated nothing.
     - Data-path setup and hold are judged in the two case-analysis runs at the
       detector's period, and those gate CI. The run with SDC free judges only
       the checks that end on SDC pins and the synchroniser, and says so in
       words if the Liberty has no SDC constraint.
     - Open. Planned: the block_sdc_timing row with a planted late-SDC case and
       a planted SDC = 1 hold violation (block not built).
   * - 19
     - major
     - The plan named the gated output inverter's drive as the lever for the
       falling-D ratio. Three times its width gave a D-to-Q ratio of 0.90 at tt
       and 0.95 at ss, with the clock-to-Q ratio rising to 1.04 and 1.03,
       because it loads the slave and Q in both modes.
     - The transparent path (master pass gate, master inverter, slave pass
       gate) is shortened instead, the gated inverter stays at the size where
       clock-to-Q does not rise with SDC, and an unmet ratio stays pending with
       the measured value.
     - The clocking study's "short path" variant widens the master inverter to
       0.52/0.72 and the slave pass nfet to 0.52 um, and the cell is built on
       it (with the keeper cut of row 16) and the gated inverter at 0.42/0.42. The falling-D D-to-Q did not
       gain, and sdc_dq_ratio stands in ``signoff/pending`` with the measured
       value and the reason (doc/sdcff.rst).
   * - 20
     - major
     - Constraint trials stepped at 10 ps took 2.7 to 5.7 ps off pushed-out
       clock-to-Q, leaving two Liberty holds 2.5 to 5 ps optimistic.
     - Setup, hold and pulse trials step at 2 ps; searches take 11 steps.
     - ``tests/test_hold_converged.py``.

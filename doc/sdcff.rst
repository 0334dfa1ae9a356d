limber_sdcff_1
==============

limber_sdcff_1 is the controllable flip-flop of Fig. 3 of "A Design Methodology
using Flip-Flops Controlled by PVT Variation Detection", built on the latches
of limber_dff_1. With SDC = 1 the master closes a short window after the slave
opens, so rising data that arrives in that window still reaches Q, and a
gated output inverter beside the output inverter adds drive. With SDC = 0 the
cell works as limber_dff_1 does. This page gives the circuit, the schematic
study that chose its clocking, and the figures of the extracted cell.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Devices (nfet/pfet width, um)
     - SDC = 0
     - SDC = 1
   * - SDC complement ``sdc_b``
     - inverter, 0.42/0.42
     - high
     - low
   * - clock inverter, CLK to ``clk_b``
     - inverter, 0.52/0.72
     - runs
     - runs
   * - delayed clock ``clk_d`` = NAND(``clk_b``, SDC)
     - stacked nfets 0.52, parallel pfets 0.42
     - rests high
     - CLK delayed by the inverter and the NAND
   * - selector onto the master's true clock ``clk_m``
     - two transmission gates, 0.52/0.72
     - passes CLK
     - passes ``clk_d``
   * - slave clock gate, CLK to ``clk_s``
     - a transmission gate held on, 0.52/0.72
     - passes CLK
     - passes CLK
   * - master latch
     - pass gate 0.42/0.42, inverter 0.52/0.72; pass pfet and keeper nfet on
       ``clk_m``, pass nfet and keeper pfet on ``clk_b``, and a third keeper
       nfet on ``clk_s`` at the foot of the keeper's pull-down
     - as limber_dff_1
     - the ``clk_m`` side shuts late
   * - slave latch
     - pass nfet 0.52 and pfet 0.42, inverter 0.42/0.42; pass nfet and
       keeper pfet on ``clk_s``, pass pfet and keeper nfet on ``clk_b``
     - as limber_dff_1
     - as limber_dff_1
   * - output inverter, and gated output inverter from ``slave`` to Q
     - 0.52/0.72, and stacks of 0.42/0.42 with an SDC inverter of their own
       (0.42/0.42, ``sdc_bq``)
     - gated inverter off
     - gated inverter on

The schematic is ``cells/limber_sdcff_1.spice`` (39 devices), and
``test_cell_schematic_is_the_built_variant`` in ``tests/test_clocking_study.py``
holds it equal to the study's keeper cut variant.

Only the master's true clock moves with SDC. The master's complement clock,
the slave and the output stage stay on CLK (through ``clk_s``) and ``clk_b``,
so clock-to-Q does not move with SDC. At SDC = 1 the master's pass pfet and
keeper nfet follow ``clk_d``, one NAND and one selector delay after
``clk_b``, and that is the window. The slave clock gate is equal to the
selector's SDC = 0 side, so at SDC = 0 both latches see CLK through the same
gate and the master shuts no later, against the slave's opening, than in
limber_dff_1.

This differs on purpose from Fig. 3 of the paper, where one phase of each latch
takes the selected clock, and from the plan (Architecture, section
limber_sdcff_1), which gives the master a clock inverter of its own. That
inverter makes the window three gate delays, and design review row 17 holds the
window to about one. Here the master's complement stays on ``clk_b``, which
also makes the window shut only on the pass pfet: a falling D still passes
the master's nfet, which shuts with ``clk_b`` as in limber_dff_1, so the
falling-D setup does not fall (Gain, below).

Master keeper
~~~~~~~~~~~~~

At SDC = 1 the two halves of the master's clocking move apart at both CLK
edges, not only at the rising one. When CLK falls, ``clk_b`` rises and opens the
pass nfet, while ``clk_m`` falls only a NAND and a selector later. With the
keeper of limber_dff_1, whose pull-down is gated by ``clk_m``, the pull-down
then still holds the old level of the master while D drives a new one through
the pass nfet, and D's driver carries that fight. The cell as first rebuilt had
that keeper. After extraction, in the sdc_gain deck, where one cell's Q drives
the D pins of four cells that share its CLK, Q fell from 1.80 V to 0.54 V at tt
in the 200 ps after the falling CLK edge at SDC = 1 (0.90 V is half the supply),
while the driving cell's own slave did not move. The bench counted that as Q
taking its new level before the clock edge, and the sdc_gain rows ran to an
error at tt 25 C and ss -40 C. The same probe with SDC = 0 gave 1.31 V.

The keeper's pull-down now has a third nfet in series, gated by ``clk_s``,
which falls with CLK. The pull-down lets go when CLK falls, before the pass
nfet opens, and still holds only while both ``clk_s`` and ``clk_m`` are high,
so the window at the rising edge is as before. In the same probe, on the
extracted netlist of the first rebuild with the one device added by hand, Q
fell no lower than 1.33 V at SDC = 1 (1.25 V at SDC = 0). That probe was a
scratch deck. ``tests/test_d_pull.py`` keeps the case in
``tests/cases/limber_sdcff_1_d_pull.sp``: one extracted cell's Q drives the D
pins of four more at SDC = 1 and tt, and Q must stay above half the supply
after the falling CLK edge. On the extracted cell at ``0e31e29`` it fell no
lower than 1.23 V. The test also holds the cut nfet's gate at VPWR in a copy
of the extracted netlist, which gives the pull-down of limber_dff_1's keeper,
and requires the deck to catch it; that copy fell to 0.65 V.

SDC changes
-----------

While CLK is high, ``clk_b`` is low and the NAND holds ``clk_d`` high whatever
SDC does, so both selector inputs are high and no SDC change can pull
``clk_m`` low while the slave is open. While CLK is low, a high glitch on
``clk_m`` can only shut the master's pass pfet for a moment; its pass nfet on
``clk_b`` stays on, and the slave is shut. The cell needs no SDC latch.

The sdc_toggle spec row counts corrupted samples with D = !Q, SDC rising and
falling at 16 even phases of a 2 ns clock and in 10 ps steps from 0.3 ns
before to 0.3 ns after each CLK edge, at both CI corners and three
temperatures. The bench makes two changes a cycle, each place in the first
half of the cycle paired with the place half a period later and each pair run
in both directions, so the 276 changes take 140 cycles (279 with one change a
cycle before ``b7dc3df``, which counted the same). The characteriser's SDC scan (0.3 ns either side of each CLK
edge in 20 ps steps) found no window at either corner, so the Liberty has no
setup or hold on SDC.

The planted case of the plan makes ``clk_d`` rest low at SDC = 0, a NOR of CLK
and ``sdc_b`` in place of the NAND (``tests/faults/clk_d_rests_low.patch``, a
deliberate test bug). An SDC rise while CLK is high then takes ``clk_m`` from
CLK (high) to ``clk_d`` (low). ``tests/test_sdc_benches.py`` expects the
sdc_toggle bench to count corrupted samples on the patched copy, and the bench
counted none at any of the six points. Only the master's pass pfet takes
``clk_m``; its pass nfet stays shut on ``clk_b`` and the keeper holds the
master, so the low pulse on ``clk_m`` does not reach Q. The case stays in as a
listed miss (``library:miss:clk_d_rests_low`` in ``signoff/pending``), marked
as an expected failure in the test.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - clock, rising edge
   * - D
     - input
     - data
   * - SDC
     - input
     - 1 delays the master's closing and adds output drive
   * - Q
     - output
     - Q = D at the rising edge of CLK

The Liberty gives every arc and constraint that SDC changes twice, with
``when : "!SDC"`` and ``when : "SDC"`` and the same ``sdf_cond``. The
conditions are listed in the cell's entry of ``limber/char/cells.toml``, and
the characteriser refuses a list that misses a state of SDC, repeats one or
contradicts itself.

Choice of the clocking
----------------------

Seven clockings were run on the schematic before layout, and an eighth after
it (keeper cut; see Master keeper, above), by ``make clocking-study``
(``python3 -m limber.clocking_study``, not part of CI), at both corners of the
CI pair. For each variant it runs the sdc_gain deck, hold
and setup for each D edge and mode at 0.04 ns slews, the sdc_shift chain at
50 ps of skew in both modes at three temperatures a corner, the sdc_toggle
bench at the same six points, and the energy a cycle with the energy that the
CLK pin takes from its driver. The table below is
``doc/datasheet/clocking.rst``, written by the study from
``doc/datasheet/clocking.json`` (``python3 -m limber.clocking_study`` at ``b7344b6``).

.. include:: datasheet/clocking.rst

The choice is made in the order that issue 16 gives: no wrong sample in the
chain, then at SDC = 0 a hold no later than limber_dff_1's plus 20 ps and a
clock-to-Q at most 1.2 times limber_dff_1's on each edge, then the best
worse-edge D-to-Q ratio among the variants whose clock-to-Q does not rise with
SDC. ``choose()`` in the study module makes it, and
``tests/test_clocking_study.py`` tests it.

- **both latches**, the cell as first built, keeps the chain but is a time
  shift of the whole flip-flop at SDC = 1 (clock-to-Q ratio 1.38 to 1.47) and
  is 1.6 to 1.7 times slower than limber_dff_1 at SDC = 0.
- **master nand**, the plan's master-only clock with its own inverter (design
  review row 16), has a window of three gate delays. The chain took 18 wrong
  samples at tt, and the toggle bench counted corruptions at four of the six
  points.
- **one gate** drops the master clock inverter, so the window is the NAND and
  the selector. It keeps the chain, but at SDC = 0 the master's clock runs
  through the selector and the slave's does not, and hold rises 23 ps (tt) and
  39 ps (ss) over limber_dff_1.
- **slave gate** clocks the slave through an always-on gate equal to the
  selector, which matches the hold (+3 and +4 ps), but clock-to-Q at SDC = 0 is
  1.25 and 1.26 times limber_dff_1's.
- **each phase late** and **each phase nor** give the master's complement a
  selector of its own, so that a falling D also sees the window. The first
  fails the chain (18 wrong samples at tt, 6 at ss) and the toggle bench; the
  second keeps both but holds 43 and 59 ps later than limber_dff_1 at SDC = 0.
- **short path** is slave gate with the master inverter at 0.52/0.72 and the
  slave pass nfet at 0.52, the drawable part of the shorter transparent path
  (design review row 19). It is the one variant that meets both SDC = 0 limits
  (hold +2 and +7 ps, clock-to-Q 1.17 and 1.16 times).
- **keeper cut** is short path with the master keeper's third nfet on
  ``clk_s`` (Master keeper, above). It keeps the chain and the toggle bench,
  but the weaker pull-down and the extra load on ``clk_s`` cost it both
  SDC = 0 limits: hold +35 and +42 ps, clock-to-Q 1.21 and 1.23 times.

No variant kept clock-to-Q from rising with SDC, so the rule fell back to the
least clock-to-Q ratio among the matched variants, and short path was the only
one. It was drawn and extracted, and then failed the sdc_gain deck (Master
keeper, above), so the cell is built as keeper cut, the one change tried that
removes that fight; ``BUILT`` in the study module names it, with the reason.
The built cell therefore misses both SDC = 0 limits on the schematic. Those
limits come from issue 16's rule for the choice and are no rows of the
specification; the after-extraction ratio of clock-to-Q stands in
``signoff/pending`` (Layout, below).

The built variant's D-to-Q ratio on the schematic is 1.02 (tt) and 1.00 (ss).
Rising D gains (least D-to-Q 301 to 190 ps at tt), but falling D does not (240
and 244 ps): the falling-D setup is the same 65 ps in both modes, because the
master's pass nfet shuts with ``clk_b``. The variants that move the complement
too either race in the chain or miss the SDC = 0 hold.

The study counts the CLK pin's energy. At SDC = 0 the CLK pin drives both
latch clocks through the selector and the slave clock gate, so in the built
variant it takes 23.7 fJ a cycle at tt with D still, against 10.0 fJ for
limber_dff_1; at SDC = 1 the selector takes ``clk_m`` from ``clk_d`` and the
CLK pin takes 16.1 fJ.

Gain
----

The sdc_gain spec rows run the sdc_gain bench (``benches/sdc_gain.py``) on the
extracted cell, with Q loaded by the D pins of four more cells that share its
CLK, at both CI corners and three temperatures. ``signoff run
signoff/limber.toml`` at ``0e31e29`` gave:

.. list-table::
   :header-rows: 1

   * - Point
     - D-to-Q ratio (at most 0.9)
     - Clock-to-Q ratio (at most 1.0)
   * - tt_025C_1v80, -40 C
     - 0.983
     - 0.983
   * - tt_025C_1v80, 25 C
     - 0.965
     - 0.985
   * - tt_025C_1v80, 125 C
     - 1.008
     - 1.016
   * - ss_n40C_1v62, -40 C
     - 0.948
     - 1.046
   * - ss_n40C_1v62, 25 C
     - 1.015
     - 1.053
   * - ss_n40C_1v62, 125 C
     - 1.019
     - 1.053

Neither row is met, and both stand in ``signoff/pending`` with these values.
The D-to-Q ratio is the worse of the two D edges, which at tt and 25 C is
falling D: the master's pass nfet shuts on ``clk_b`` in both modes, so a
falling D that arrives after the rising edge is cut off as in limber_dff_1, and
SDC = 1 gives it little but the gated inverter's drive. At that point the least
D-to-Q for falling D went from 371.3 to 358.3 ps, while rising D, which passes
the pass pfet while ``clk_m`` is still low, went from 424.2 to 302.6 ps. The
variants that also move the master's complement, and so give falling D the window as well, took wrong
samples in the chain or held too late at SDC = 0 on the schematic (Choice of
the clocking, above). The clock-to-Q ratio stays near 1.0 because the slave and
the output stage do not move with SDC; at ss the gated inverter's gate load on
``slave`` costs a little more than its drive returns at this load.

Race
----

Data that changes inside the window runs through both latches, so a flip-flop
that feeds the next one directly races through it unless its least clock-to-Q
exceeds its hold plus the clock skew between the two. The sdc_shift bench
(``benches/sdc_shift.py``, ``limber/shift.py``) wires three extracted cells in
a chain, each Q straight to the next D and each later stage's CLK 50 ps after
the one before, shifts a fixed 12-bit pattern with SDC held at 0 and at 1, and
prints ``wrong_samples``. The same code runs limber_dffrs_1 once that cell
exists (``benches/dffrs_shift.py``). The clock period is 2 ns with two cycles
before the pattern (4 ns and three cycles before ``b7dc3df``). The slowest
clock-to-Q in the chain is 427 ps (ss, -40 C, SDC = 0), and Q is back within
10% of its rail 1.33 ns after its edge (ss, 125 C, SDC = 0), against the
sample 1.9 ns after it. At tt on the extracted netlist both clockings first
take wrong samples at 236 ps of skew and none at 235 ps.

In ``signoff run signoff/limber.toml`` at ``0e31e29`` the
sdc_shift_skew row took no wrong sample at any of the six points in either
mode, and the sdc_toggle row counted no corrupted sample at any of them.

The fast corner, where the race margin is least, runs outside CI with
``python3 -m limber.shift`` (ff_n40C_1v98 by default, one folder a skew under
``build/shift``). With the 4 ns clock, on the extracted netlist at
``0e31e29``, the chain took no
wrong sample at 50 ps of skew in either mode, and at 100 ps it took 2 wrong
samples of 84 at SDC = 1 (stages 2 and 3) and none at SDC = 0 (``python3 -m
limber.shift --skew-ps 50`` and ``--skew-ps 100``). At 75 ps it took none in
either mode (``--skew-ps 75``).

Layout
------

The cell is 37 sites (40.508 um2), 2.31 times limber_dff_1 against the
library's goal of 1.6, so the sdcff_area_ratio goal stands in
``signoff/pending`` with that value. From left to right: the landing of
``clk_m``, limber_dff_1's latches (with the master inverter and slave pass nfet
widened and the keeper's cut nfet where the master's rail strip stood), the
output inverter, the gated inverter and its SDC inverter, a diffusion break
with the slave clock gate's tie-offs, the slave clock gate, the clock inverter,
the selector's CLK side, the SDC inverter, the selector's ``clk_d`` side and
the NAND. The clock inverter's gate column bridges the CLK walls of the slave
clock gate and the selector, so CLK reaches all three in poly. ``clk_m`` and
``clk_b`` each leave the two met1 tracks of the template for a stretch of met2
(doc/template.rst). Signoff's DRC, abutment, LVS, PEX,
LEF, original and routed checks passed on it in ``signoff run
signoff/limber.toml`` at ``0e31e29``.

After extraction the cell is slower against its schematic than limber_dff_1
is. In the characteriser's flip-flop trials at 0.04 ns slews and the
constraint load, as the datasheet gives them (``make datasheet`` at
``7e64d2e``), clock-to-Q at SDC = 0 is 245.0 ps (Q rising) and 298.4 ps (Q
falling) at tt against limber_dff_1's 167.1 and 235.0 ps, ratios of 1.47 and
1.27, and at ss 386.8 and 498.3 ps against 260.6 and 385.1 ps, 1.48 and 1.29.
On the schematic the built variant gave 1.21 and 1.23. The limit of 1.2 is not
met, so ``library:layout:sdcff_speed`` keeps the measured ratio. At SDC = 0 the
hold is 1.4 ps (D rising) and 13.5 ps (D falling) at tt against limber_dff_1's
-35.0 and 6.4 ps, and 15.5 and 13.0 ps at ss against -65.8 and 10.4 ps, so the
rising-D hold is 36 ps (tt) and 81 ps (ss) later than limber_dff_1's. At
SDC = 1 the hold is 107.3 and 51.3 ps at tt and 171.4 and 56.9 ps at ss,
against a least clock-to-Q of 236.1 and 372.1 ps.

The CLK pin takes 17.6 fF at tt (limber_dff_1: 6.4 fF), because at SDC = 0
it drives ``clk_m`` and ``clk_s`` through two transmission gates besides the
clock inverter. The Liberty gives CLK its SDC = 0 capacitance in both modes. At
SDC = 1 the selector's CLK side is off and the pin takes less: 10.0 fF at tt
and 9.9 fF at ss in the characteriser's clock power trials at SDC = 1
(``python3 -m limber.char`` at ``7e64d2e``), a figure that the Liberty does not
carry. Because CLK reaches ``clk_m`` and ``clk_s`` through transmission gates,
a clock driver also sees less than the Liberty figure in both modes; no bench
of the project's own has measured how much. OpenSTA therefore gives a clock
branch that drives limber_sdcff_1 a later arrival than it has, most at
SDC = 1, and a clock tree balanced on the Liberty carries that difference as
skew. In the extracted netlist ``clk_b`` carries 4.37 fF of
capacitance to other nets, ``clk_m`` 4.05 fF, ``clk_s`` 2.63 fF and SDC
2.82 fF (sums of the netlist's coupling capacitors on each net). Latch clocks
driven from CLK through transmission gates, with met2 stretches on ``clk_m``
and ``clk_b``, are the first thing to look at in the next revision.

Faults
------

Four faults of the specification are patches in ``tests/faults`` with a
``[[fault]]`` entry each, re-made for this circuit. Signoff's faults check
caught all four in ``signoff run signoff/limber.toml`` at ``0e31e29``.

.. list-table::
   :header-rows: 1

   * - Patch
     - Change
     - Caught by
   * - ``enable_unconnected.patch``
     - the drain of the gated inverter's nfet enable (XGN1) cut from Q, in the
       schematic and the generator
     - arcs (SDC = 1 delays against the committed Liberty)
   * - ``selector_open.patch``
     - the selector's ``clk_d`` side (XS1) cut from ``clk_m`` on a net of its
       own, in the schematic and the generator
     - logic
   * - ``d_clk_swapped.patch``
     - the D and CLK pin labels swapped, and the two nets in the schematic
     - logic
   * - ``sdc_conditions.patch``
     - the Liberty writer puts each mode's figures under the other mode's
       condition
     - arcs

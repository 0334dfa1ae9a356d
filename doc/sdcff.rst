limber_sdcff_1
==============

limber_sdcff_1 is the controllable flip-flop of Fig. 3 of "A Design Methodology
using Flip-Flops Controlled by PVT Variation Detection". It is limber_dff_1 with
three blocks added, all switched by SDC and by its complement ``sdc_b`` from one
inverter in the cell.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices (nfet/pfet width, um)
     - SDC = 0
     - SDC = 1
   * - clock delay, CLK to ``clk_e`` to ``clk_d``
     - two inverters, 0.42/0.63 and 0.52/0.72
     - runs, not selected
     - runs, selected
   * - selector onto ``clk_s``
     - two transmission gates, 0.42/0.42
     - passes CLK
     - passes ``clk_d``
   * - tri-state inverter from ``slave`` to Q
     - stacks of 0.52 (n) and 0.72 (p), enable devices on Q
     - off
     - on, beside the 0.52/0.72 output inverter

The latch clock inverter makes ``clk_b`` from ``clk_s``, and both latches are
clocked by ``clk_s`` and ``clk_b``. Moving both phases differs on purpose from
Fig. 3, where only one phase moves: there a falling D is still cut off by the
undelayed phase, so setup barely falls while clock-to-Q rises (design review,
row 5).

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
     - 1 selects the delayed latch clock and the added output drive
   * - Q
     - output
     - Q = D at the rising edge of CLK

The Liberty gives every arc that SDC changes twice, with ``when : "!SDC"`` and
``when : "SDC"`` and the same ``sdf_cond``. The conditions are listed in the
cell's entry of ``limber/char/cells.toml``, and the characteriser refuses a
list that misses a state of SDC, repeats one or contradicts itself.

Selector guard
--------------

The selector passes a glitch onto the latch clock if it switches while its
two inputs differ. We keep ``clk_d`` running at SDC = 0, so CLK and ``clk_d``
differ only for the two inverter delays after each CLK edge. The other guard
of the plan, an SDC latched while CLK is high with ``clk_d`` =
NAND(``clk_e``, latched SDC) resting high, was run beside it on the schematic
before layout (``python3 -m limber.selector_study``). Neither corrupted a
sample of the sdc_toggle bench at the six corner and temperature points, and
the latched guard saved 1.95 fJ a cycle at SDC = 0 with D still (14.77
against 16.72 fJ at tt) for eight more devices.
The datasheet holds the table.

The sdc_toggle bench counts corrupted samples with D = !Q, SDC rising and
falling once a cycle at 16 even phases of a 2 ns clock and in 10 ps steps from
0.3 ns before to 0.3 ns after each CLK edge (276 changes a run). A patched copy
(``tests/faults/selector_static.patch``) holds ``clk_d`` high at SDC = 0 while
SDC still switches the selector, and ``tests/test_sdc_benches.py`` expects the
bench to count corrupted samples on it.

Gain
----

With both phases delayed, setup falls and clock-to-Q rises by about the clock
delay, so the least D-to-Q can only gain from the added output drive and from
the sharper latch clock that the two inverters make out of a slow CLK ramp.
The specification loads Q with four cell D inputs that share CLK, and their
masters are closed by the time Q moves, so the load is a few fF. At that load
the tri-state's gates on ``slave`` cost more than its drive returns. Schematic
runs of the sdc_gain deck as it stood before layout (``limber.sdc.gain_deck``
with 12 search steps and a 10 ps time step, CLK and D slews of 0.15 ns from 20%
to 80%, tt 25 C) on variants that were not kept, all with a
clock delay of 0.63/0.94 and 1.26/1.89 um inverters and 0.84 um selector gates,
gave these figures.

.. list-table::
   :header-rows: 1

   * - Tri-state stacks (n/p, um)
     - Least D-to-Q, D rising, SDC = 0 (ps)
     - D-to-Q ratio
     - Clock-to-Q ratio
   * - 0.42/0.42
     - 304.8
     - 0.930
     - 1.385
   * - 1.04/1.44
     - 333.4
     - 0.936
     - 1.323
   * - 3.12/4.32
     - 414.2
     - 0.882
     - 1.186

Only the largest tri-state met the D-to-Q limit of 0.9, and it did so by making
SDC = 0 slower by a third. No variant came near a clock-to-Q ratio of 1.0,
because the output stage can not win back two inverter delays at this load.

The cell as built has a clock delay of 0.42/0.63 and 0.52/0.72 um inverters,
selector gates of 0.42 um and tri-state stacks of 0.52/0.72 um, the smallest
that give the output a second path of useful strength. The sdc_dq_ratio and
sdc_tcq_ratio rows are therefore not met, and they stand in
``signoff/pending`` with the values of signoff's runs on the extracted cell.

Layout
------

The cell is 28 sites (30.654 um2), 1.75 times limber_dff_1 against the goal of
1.6. Its seven diffusions need 12.49 um at the least spacing, because only two
met1 tracks are free over the latches and each selector gate needs two nets to
cross its clk_s wall (doc/template.rst).

After extraction the cell is slower than its schematic by more than
limber_dff_1 is. In one probe deck at tt (not kept; CLK ramp of 50 ps, 7 fF on
Q, SDC = 0), clock-to-Q with Q rising was 321 ps extracted against 197 ps on
the schematic, where limber_dff_1 gave 163 and 121 ps. clk_s reached the slave
gate 51 ps after CLK (28 ps on the schematic) and clk_b 125 ps after it (57 ps).
The latch clock passes through a selector gate and the routes of clk_s and
clk_b are long, so the latch clock edges are slow. A denser layout, or a larger
latch clock inverter, is the first thing to try in the next revision.

Faults
------

Four faults of the specification are patches in ``tests/faults`` with a
``[[fault]]`` entry each, and signoff's faults check caught all four in its
last run.

.. list-table::
   :header-rows: 1

   * - Patch
     - Change
     - Caught by
   * - ``enable_unconnected.patch``
     - the drain of the tri-state's nfet enable (XGN1) cut from Q, in the
       schematic and the generator
     - arcs (SDC = 1 delays against the committed Liberty)
   * - ``selector_open.patch``
     - the clk_d side of the selector's SDC = 1 gate cut from clk_d
     - logic
   * - ``d_clk_swapped.patch``
     - the D and CLK pin labels swapped, and the two nets in the schematic
     - logic
   * - ``sdc_conditions.patch``
     - the Liberty writer puts each mode's figures under the other mode's
       condition
     - arcs

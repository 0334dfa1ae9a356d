Characterisation
================

Every Liberty figure of the library comes from our own ngspice runs on the
netlist that ``signoff extract signoff/limber.toml`` writes to
``build/extracted``. That is the netlist signoff re-simulates, with Magic's RC
parasitics, so the two sets of numbers can agree within the 5% or 2 ps that
its arcs check allows.

Flow
----

``make lib`` extracts the cells, runs ``python3 -m limber.char`` and writes
``build/lib/limber_CORNER.lib`` for both corners of the CI pair
(tt_025C_1v80 and ss_n40C_1v62, read from the locked limits file).
``make update-views`` copies them to ``lib/`` and makes the Verilog models in
``verilog/`` from ``lib/limber_tt_025C_1v80.lib``.

- Each cell is described in ``limber/char/cells.toml`` by its inputs, the
  Liberty function of each output and the largest load of its tables. The
  timing arcs, their senses and the side-input states that let each input
  reach an output follow from the function. An input that reaches an output
  with both senses (a mux select) gets one conditional arc for each side
  state.
- One ngspice process runs one cell at one corner. It loads the models once
  and runs every trial in sequence, changing the input ramps and loads with
  ``alter``. The deck holds the cell once.
- Processes go through a pool with one worker a core, each in its own folder
  under ``build/char/run``, with ``set num_threads=1``.
- The model files are listed one by one from the ``tt`` or ``ss`` section of
  the kit's ``libs.tech/combined/sky130.lib.spice``. A ``.lib`` call of that
  section took 6.8 s to load against 0.4 s for the list, because ngspice reads
  every section of the file.
- Results go to ``build/char/CELL/CORNER.json``, which ``limber/liberty.py``
  turns into Liberty.

Conventions
-----------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Delay
     - input at 50% of VDD to output at 50%
   * - Slew
     - 20% to 80% (rise) and 80% to 20% (fall), ``slew_derate_from_library`` 1
   * - Input waveform
     - a straight rail-to-rail ramp lasting slew / 0.6, the Liberty default
       that signoff uses when no driver waveform is given
   * - Delay and slew tables
     - 5 x 5, input slew 0.01, 0.04, 0.15, 0.5 and 1.5 ns, loads geometric from
       0.5 fF to the cell's largest load (0.1 pF for limber_inv_1)
   * - Worst side state
     - an arc that holds in several side states takes, entry by entry, the
       largest delay and slew over them, and their mean energy
   * - Pin capacitance
     - charge into the pin over one rail-to-rail ramp of 0.04 ns, divided by
       VDD, with the output at the smallest load and a side state that lets
       the output switch (so the Miller charge is included)
   * - Internal energy
     - energy delivered by VPWR and VPB over the trial, less the leakage of
       the states before and after the input edge and, for a rising output,
       less the load's C VDD\ :sup:`2`
   * - Leakage
     - power delivered by every source (supplies and inputs) at the operating
       point of each input state, with ``gmin`` 1e-15 so that the solver's
       conductances do not swamp femtoampere currents
   * - Transient settings
     - gear integration, ``reltol`` 1e-4, time step at most 2 ps and at most a
       twentieth of the input ramp
   * - Trial length
     - 50 ps before the ramp, then the ramp, then 1 ns plus 60 ns for each pF
       of load. A trial whose output has not settled within 5% of its rail by
       then stops the characterisation with an error.

The fall energy of limber_inv_1 is negative at most grid points (about
-1 fJ at tt). The rising input couples through the pfet's gate overlap and
returns charge to VPWR, and the falling output draws almost nothing from it.
Only the sum of rise and fall energy has a physical meaning per cycle.

Signoff's arcs check re-simulates one grid point of each table, and each
bend where the table is far from linear, with its own deck. In the
``signoff run signoff/limber.toml`` of ``.ci/run`` on a clean clone at commit
``fd548f2``, limber_inv_1 agreed at both corners within 0.3% in delay, 1.1%
in slew, 0.1% in pin capacitance, 0.2% in energy and 1.2% in leakage (the
last against signoff's figure at a ``gmin`` of 1e-15).

Cross-checks
------------

Figures that signoff re-simulates are not tested again by the project. The
characteriser's own code has tests in ``tests/test_char.py`` and
``tests/test_liberty.py``: a waveform that never crosses its threshold, an
output that moves on the wrong edge, an output that has not settled, missing
and garbled netlists, waveform files and ngspice output, and the worst-value
choice with unequal tables in both orders.

``tests/test_char_crosscheck.py`` runs a plain ngspice deck,
``tests/cases/limber_inv_1_crosscheck.sp``, written apart from the
characteriser. It compares one delay of limber_inv_1 at the middle grid point
of the tt table for each output edge, and checks the internal energy against
a hand calculation from the supply charge that the deck measures.

Cost
----

``make bench-char`` characterises limber_inv_1 at both corners and prints
the CPU and wall seconds of each run and the core count. The measured
figures are in the CI budget note.

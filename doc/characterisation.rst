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

Flip-flops
----------

A flip-flop is described in ``limber/char/cells.toml`` by its ``ff`` group
(``clocked_on`` and ``next_state``) and an output whose function is ``IQ``.
Inputs other than the clock and data are mode pins (SDC): every figure is
measured once for each condition of the description and carries it as its
``when`` (see Mode pins below). ``limber/char/sequential.py`` runs the trials in rounds, one
ngspice process a round, so that the bisection of every constraint moves one
step a round.

Each trial starts with a preamble. A clock pulse with 10 ps edges at 0.1 ns
loads the starting level of Q, and from 0.7 ns the inputs are free. Before a
measured clock edge the output must have settled within 5% of its starting
rail, or the run stops. Wherever data must be settled before a clock edge (the
clock-to-Q trials, the captured level of a hold trial, the data of a pulse
trial) it is settled 0.8 ns before, the lead of a search's passing end. With
about 0.3 ns, the kit's flip-flop at ss, whose setup for falling D is about
0.26 ns, gave a hold of +161 ps for rising D. With 0.8 ns it gives -59 ps, and
the kit's own Liberty gives -55 ps at 10 ps slews.

The preamble pulse is 0.4 ns wide, the inputs are free half that later, and a
power or leakage trial moves D 0.4 ns after it raises CLK. A slow cell sets
``lead_ns`` in its description to stretch all three. limber_sdcff_1 uses
0.8 ns (inputs free at 1.3 ns). With 0.4 ns, on the extracted netlist at ss
and SDC = 1, Q was still at 0.91 V when the inputs were freed, and a leakage
trial ended without its stored 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Trials
     - Liberty
   * - Clock-to-Q and Q slew
     - CLK rising at each slew of the 5 x 5 index, each load, for Q rising and
       falling, with D settled 0.8 ns before
     - ``rising_edge`` arc, ``cell_rise``, ``cell_fall``, transitions
   * - Setup
     - D moves to the new level an offset before the CLK 50% point. An
       offset passes when Q takes the new level and clock-to-Q is at most 10%
       above its value at the passing end of the bracket.
     - ``setup_rising``, 2 x 2 (CLK and D slews 0.04 and 0.5 ns)
   * - Hold
     - D moves away from the captured level an offset after the CLK 50%
       point. An offset passes when Q keeps the captured level within the same
       10% push-out.
     - ``hold_rising``, 2 x 2
   * - Pulse width
     - a CLK high pulse, or a low pulse between two rising edges, of a given
       width at 50%, at a CLK slew of 0.04 ns. A pulse narrower than its ramp
       stops short of the rail. The worse of Q rising and Q falling is kept.
     - ``min_pulse_width`` on CLK, scalar
   * - Internal energy of Q
     - the clock-to-Q trials, from the start of the CLK ramp, less leakage and
       the load's C VDD\ :sup:`2` for a rising Q
     - ``internal_power`` of Q related to CLK
   * - Energy of CLK and D alone
     - a CLK pulse with D and Q held at 0 and at 1 (their mean), and a D pulse
       with CLK held low and held high, at each slew of the index
     - ``internal_power`` of CLK, and of D ``when`` CLK and ``when`` !CLK
   * - Pin capacitance
     - charge into the pin over a 0.04 ns ramp in those trials. D is taken
       as the larger of its two clock states, because with CLK low its pass
       gate adds the master latch to the pin.
     - ``capacitance``, ``rise_capacitance``, ``fall_capacitance``
   * - Leakage
     - power from every source (supplies and inputs) at the last point of a
       transient that sets each state of CLK, D and Q and then runs on to 1 s
       with ``gmin`` 1e-15. The clock rises before data moves, so Q keeps its
       level. Gear's steps grow to 0.1 s, each close to an operating point
       solved from the state before it. An operating point alone cannot hold a
       latch's state, and a 10 ns hold left the stacked keeper nodes settling,
       which read up to 130 times the leakage at tt and 850 times at ss.
     - ``leakage_power`` ``when`` each state

Every search is a bisection of ``SEARCH_STEPS`` = 11 steps between a failing
and a passing end, and reports the passing bound. The brackets follow from the
ramps: for setup and hold the failing end puts the whole D ramp 0.1 ns on the
wrong side of the CLK ramp, and the passing end puts it 0.8 ns on the right
side. A pulse search runs from a pulse that peaks at a quarter of the swing to
one 0.8 ns longer than its ramp. The passing end's clock-to-Q is the reference
of the 10% push-out, and if that end fails, the search stops the
characterisation with an error.

The answer of an 11-step bisection is one of the 2,049 points that split the
bracket into 2,048 equal steps (0.44 to 1.3 ps), the passing one of the two
neighbours between which pass turns to fail. The answer therefore lies up to
one such step on the safe side of the 10% point. We use the lattice to save
trials without moving any answer:

- Every offset a search has simulated is kept. A midpoint at or beyond a
  passing offset passes, one at or short of a failing offset fails, and the
  bisection takes such steps without a trial. An offset that passes on the
  failing side of one that fails stops this inference for the search, and it
  goes on with trials at each midpoint.
- The committed Liberty in ``lib/`` gives each setup, hold and pulse search a
  guess, its earlier answer. From the guess we work out the two neighbouring
  lattice points that the bisection would end between, as the same floating
  point halvings that the bisection makes, and simulate them in the first
  round with the passing end. If the lower one fails and the upper one
  passes, every midpoint follows and the search is over after three trials.
  The failing end is then not simulated, because a failing point inside the
  bracket stands in for it. Otherwise the failing end runs in the next round
  and the bisection goes on from what is known.
- Without a right guess, a search fits a line to the logarithm of the
  clock-to-Q push-out of the two simulated points nearest 10% (of those
  between 0.3% and 300%), and simulates the lattice pair about where that line
  crosses 10%, up to three times. Otherwise, and after that, it simulates the
  next midpoint. The Liberty holds only the worse Q edge of each pulse width,
  so the other edge's search starts from a guess above its answer and goes on
  this way.
- A wrong or missing guess costs trials and never changes the answer, as long
  as pass and fail change once along the offset, which a bisection assumes as
  well. A cell that is new, or whose Liberty is missing, starts without a
  guess.

``python3 -m limber.char`` with the plain bisection and with this search, on
the same netlists (the sources of ``9a050dc`` with the CPU profile added,
against ``cfd5e98``), gave every figure of the four cells' JSON results bit
for bit the same at both corners. That run had 10-step searches and a 10 ps
time step, and it was not repeated with 11 steps and 2 ps.
``tests/test_sequential.py`` drives a search with a
right guess, with guesses from 37 ps low to 45 ps high, without a guess, with
a push-out curve to predict from and with a falling bracket, and each must
give the plain bisection's answer. ``tests/test_search_crosscheck.py`` runs a
setup search of limber_dff_1's schematic at tt both ways in ngspice, the plain
bisection a round a step and the new search from a guess 3 ps high, and the
two answers must be equal.

In a cell with mode pins the failing end of each setup search moves out by
how much later that mode's clock-to-Q is than the fastest mode's, at the same
CLK slew and the constraint load, and the worse Q edge. Those ends run in the
round after the tables. They were added for the earlier build of
limber_sdcff_1 (both latches on the selected clock), in which at tt D falling
still reached Q at SDC = 1 when it moved 167 ps after the CLK edge, the plain
failing end.
Setup, hold and pulse width trials use a time step of at most 2 ps, and the
clock-to-Q tables, the power trials and the SDC scan at most 10 ps. Near a
constraint the master resolves slowly and Q moves slowly, so a coarse step
cuts the pushed-out clock-to-Q more than the reference. We ran the hold of
rising D of limber_dff_1 at tt (CLK 0.04 ns, D 0.5 ns) and of limber_sdcff_1
at !SDC and ss (both 0.04 ns) at two offsets each, at maximum steps from 10 ps
down to 0.25 ps with ``reltol`` 1e-4, and at 0.25 ps with ``reltol`` 1e-5.
Against the last, a 10 ps step took 2.7 to 5.7 ps off the pushed-out
clock-to-Q and 0.4 to 0.8 ps off the reference, and put the push-out 0.9 to
1.1 points low, which is 2.5 to 5 ps of offset. A 2 ps step put it 0.015 to
0.036 points low, at most 0.2 ps of offset. On sky130_fd_sc_hd__dfxtp_1 at tt a 10 ps
step moved the undisturbed clock-to-Q by 0.1 ps against a 1 ps step.
``tests/test_hold_converged.py`` re-simulates those two Liberty holds with
decks of its own at a 1 ps step and requires each within 5% or 2 ps of the
10% point.
The SDC scan stays at 10 ps because it is judged far from its limit: with
the tables and the scan also at 2 ps, limber_sdcff_1's scan pushed out at most
1.35% at tt and 1.61% at ss (1.15% and 1.61% at 10 ps), and no scan point
failed in either run.

The Verilog model of a flip-flop holds ``IQ`` in a register set on the rising
clock edge. Its specify block gives the clock-to-Q path at the middle grid
point, and ``$setuphold`` and ``$width`` checks at the first entry of the
constraint tables (both slews 0.04 ns), taking the later of the rise and fall
constraint.

Mode pins
---------

limber_sdcff_1 has one mode pin, SDC. At SDC = 0 its latches are clocked by
CLK and its complement, as in limber_dff_1. At SDC = 1 the master's true clock
is ``clk_d`` = NAND(``clk_b``, SDC) in place of CLK, so the master shuts a
short window after the slave opens, and a gated output inverter also drives Q
(doc/sdcff.rst). Its entry in
``cells.toml`` names the conditions, ``conditions = ["!SDC", "SDC"]``, and
``describe.py`` rejects the description unless:

- every condition parses and uses mode pins only,
- every condition fixes every mode pin, because each is simulated as one state,
- every state of the mode pins is selected by exactly one condition, so that a
  missing state, a repeated or overlapping condition and one that is never
  true (``SDC&!SDC``) are errors,
- a flip-flop with mode pins has the key, and a cell without them does not.

Every figure of the flip-flop is measured once for each condition. The
Liberty gives ``when`` and ``sdf_cond`` to the clock-to-Q arcs, the D setup
and hold and the CLK ``min_pulse_width``, and ``when`` alone to the
``internal_power`` groups. The SDC pin gets its capacitance and energy from an
SDC pulse with D and Q at 0 and CLK held low, then high (``internal_power``
``when`` !CLK and CLK). In the Verilog model each clock-to-Q path has an
``if`` on SDC and each D and CLK check an ``&&&`` on SDC.

SDC setup and hold
~~~~~~~~~~~~~~~~~~

An SDC change moves the master's true clock between CLK and ``clk_d``, which
differ while CLK is low (``clk_d`` rests high at SDC = 0) and for the NAND's
delay after each CLK edge, so we look for a window around the rising edge in
which SDC must not move. Each trial loads Q with the old level, settles D at the new level 0.8 ns
before the CLK edge and holds it, keeps CLK high after the edge and moves SDC
once. A trial passes when Q ends at D without crossing 50% a second time and
clock-to-Q is at most 10% above the slower mode's.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - CLK and SDC slew
     - 0.04 ns
   * - Q load
     - 7.07 fF, the load of the other constraint trials
   * - Reference clock-to-Q
     - the larger of the SDC = 0 and SDC = 1 table entries at that slew and
       load, for the same Q edge
   * - Scan
     - SDC 50% point from 0.3 ns before to 0.3 ns after the CLK 50% point in
       20 ps steps, for SDC rising and falling, each with Q rising and falling
       (124 trials in the first round)
   * - Bisection
     - 5 steps on each side of each failing run of the scan, between its last
       passing and first failing point (0.6 ps)

Setup is taken from the passing bound before the earliest failing run and hold
from the one after the latest, and for each the worse Q edge is kept. These
are written as scalar ``setup_rising`` and ``hold_rising`` on SDC, related to
CLK, with a ``rise_constraint`` or ``fall_constraint`` only for an SDC edge
whose scan failed, and the Verilog model gets a ``$setuphold`` on that edge.
A scan that fails at either end stops the run, because the window is wider
than the scan. An edge that never fails gets no constraint, and its scan stays
in the JSON under ``mode_pin``.

On the extracted netlist neither SDC edge left a window at either corner
(the ``make update-views`` run that wrote the Liberty committed at
``0e31e29``). SDC rising after the clock adds the gated output inverter, which
only hastens Q. SDC falling after the clock turns it off while Q moves. The
worst point of each corner was:

.. list-table::
   :header-rows: 1

   * - Corner
     - SDC edge
     - Q edge
     - Reference (ps)
     - Worst in scan (ps)
     - Limit (ps)
   * - tt_025C_1v80
     - fall, 100 ps before CLK
     - fall
     - 298.4
     - 301.4
     - 328.2
   * - ss_n40C_1v62
     - fall, 180 ps before CLK
     - fall
     - 498.3
     - 503.4
     - 548.1

What the scan does not cover:

- D is held. On the schematic of the earlier build we also tried D leaving
  the captured level at the later of the two modes' D hold. At that hold D
  alone already pushes clock-to-Q out by up to 10%, which leaves the SDC edge
  no margin, so that form was dropped. It was not run on this build.
- SDC changes while CLK is low, where the master's true clock moves between
  CLK and ``clk_d`` while the master is open (row 1 of the design review), are
  no setup or hold to the rising edge and are left to the sdc_toggle bench.

signoff's logic, liberty and arcs checks passed on limber_sdcff_1 at both
corners with this Liberty (doc/sdcff.rst names the run). The liberty check
finds no missing arc, so an SDC pin without a constraint is accepted.

Cost
~~~~

A corner of limber_sdcff_1 runs about 440 trials (770 with the plain
bisection), and the scan is 124 of them. Both modes double the trials of
limber_dff_1 (about 150, 318 before), and an extracted trial of
limber_sdcff_1 costs two to three times one of limber_dff_1, because its
netlist is larger. The Cost section below and the CI budget note give the
measured times.

Setup two ways
--------------

The datasheet also gives the setup of the reference paper (Section II): the
D-to-CLK offset at which the D-to-Q delay is least. ``make datasheet`` sweeps
the offset in 2 ps steps up to 0.3 ns at CLK and D slews of 0.04 ns for each D
edge, and takes the least D-to-Q point, which must lie inside the sweep. The
sweep ends with one point at the passing end of the bisection's bracket, so
that both methods take their reference clock-to-Q from the same trial. The
same sweep gives its own 10% push-out point, interpolated between sweep
points, and the datasheet is written only when that lies within one sweep step
and one bisection step (3.0 ps) of the bisection's setup at the same point.
Without the closing point the two differed by 3.3 ps for the kit's flip-flop
at ss and rising D, because its clock-to-Q at 0.3 ns still lies 0.5% above the
reference (615.0 against 611.7 ps in the datasheet's sweep).

``tests/test_setup_crosscheck.py`` runs a second simulation written apart
from the sweep, ``tests/cases/limber_dff_1_dq_minimum.sp``: a golden-section
search over the offset in ngspice's own control language, with its own
waveforms and ``meas`` lines, on limber_dff_1 at tt for a rising D. Its
offset must lie within 3 ps, and its least D-to-Q within 1%, of the
datasheet's figures. ``tests/test_cycle_energy.py`` checks the datasheet's
energy a cycle against a hand sum of the committed Liberty's internal
energies: a CLK rise and fall with D still, and with D toggling the Q arc, a D
edge with CLK high, a quiet CLK fall and a D edge with CLK low (the master
flipping), each within 15%. In the datasheet made at commit ``efe8ed5`` the
toggling cycle measured 46.1 fJ at tt against a hand sum of 42.4 fJ.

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

``make bench-char`` characterises every cell at the CI pair and prints, for
each cell and corner, the trials and the CPU seconds of each kind of
measurement beside ``doc/bench_char_before.json``, with the core count.
ngspice prints its running analysis CPU time after each transient
(``rusage time``), and the differences are summed by kind. What remains of a
run's CPU time (loading models once a round, writing and reading the
waveforms) is printed as other. ``doc/bench_char_before.json`` was written by
``python3 -m limber.char.bench --record`` from a run of the plain bisection
with this profile added, and names that run.

The profile chose what to change. With the plain bisection, the setup, hold
and pulse width searches took 67% of limber_sdcff_1's CPU time and 70% of
limber_dff_1's, and leakage under 1%, so the searches were changed and the
leakage transient was left as it is. The tables, the energy trials and the
SDC scan are unchanged. The late failing ends of the setup searches with a
mode pin come from the tables, and the searches' lattice with them, so any
change to the table trials would move those setups by up to a lattice step
(0.44 to 1.3 ps) against the committed Liberty.

On 2 cores each (``taskset -c 0,1`` for the plain bisection at ``9a050dc``
and ``taskset -c 2,3`` for this one at ``cfd5e98``, both as
``python3 -m limber.char --jobs 2`` on the same extracted netlists, run side
by side), the JSON results of all four cells were equal figure for figure,
and:

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Trials before
     - Trials after
     - CPU-s before
     - CPU-s after
   * - limber_sdcff_1
     - tt_025C_1v80
     - 770
     - 443
     - 783.3
     - 453.6
   * - limber_sdcff_1
     - ss_n40C_1v62
     - 770
     - 440
     - 766.2
     - 446.4
   * - limber_dff_1
     - tt_025C_1v80
     - 318
     - 149
     - 112.1
     - 59.1
   * - limber_dff_1
     - ss_n40C_1v62
     - 318
     - 153
     - 116.7
     - 57.3

The stage took 933.5 s before and 549.7 s after. CPU seconds on this machine
moved by up to a factor of two between runs of the same trials (the SDC scan
of limber_sdcff_1 at tt took 57.3 CPU-s in the profile run and 107.7 CPU-s in
the run above, and 106.9 CPU-s when run again alone), so we compare runs made
side by side and count trials. The plan's aim of 150 CPU-s a corner for
limber_sdcff_1 is not met. Its tables, energy trials and scan alone took
about 270 CPU-s a corner in the run above.

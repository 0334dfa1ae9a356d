CI budget
=========

CI must end within 60 minutes on a 2-core machine. The table gives the plan's
budget for each stage beside the wall time we measured for it.

The measured run was a clean clone of main at commit ``6751018`` (the
16-site limber_dff_1 and its datasheet), with every stage started under ``taskset -c 0,1``
so that it had 2 of the machine's 8 cores (``nproc`` printed 2) and an empty
``HOME``. Each stage was timed alone, in the order below, with the commands in
the last column. The whole of ``.ci/run`` took 320 s in the same setting at
commit ``e6046a9``, with the 18-site layout of limber_dff_1.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget on 2 cores
     - Measured wall time
     - What ran
   * - install and tool check
     - 2 min
     - 4 s
     - ``pip install -r requirements.txt`` with the packages already present
   * - layout, Magic and extraction
     - 3 min
     - 9 s
     - ``make views pcells bench`` (four cells to ``.mag``, GDS and LEF, and
       18 PCell sweep points, 4.2 s) and ``signoff extract signoff/limber.toml``
       (5.2 s)
   * - characterisation of the CI pair
     - 15 min
     - 187 s
     - ``python3 -m limber.char``, both Liberty files and the Verilog models:
       limber_dff_1 at two corners (318 trials in 11 rounds each) side by
       side, then limber_inv_1 at two corners (52 trials each)
   * - block synthesis, place and route, GDS
     - 5 min
     - 10 s
     - ``make block``: 16 limber_inv_1, 4 limber_dff_1, 6 taps and 390 fillers
   * - pytest
     - 3 min
     - 42 s
     - ``make test``, 317 tests, of which the golden-section deck of
       limber_dff_1 (about 25 s) and the plain-deck cross-check of
       limber_inv_1 take most of the time
   * - signoff on the PCells
     - 3 min
     - 36 s
     - ``make signoff-pcells``, three corners
   * - signoff on the library, with faults
     - 20 min
     - 48 s
     - ``make signoff-limber``, four cells and the routed block, no faults yet

Characterisation
----------------

``make bench-char`` characterises limber_inv_1 and limber_dff_1 at both
corners of the CI pair and prints the figures below. CPU seconds are those of
the ngspice processes and of the measurement thread. In the clean clone and
setting above, the characterisation stage printed:

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Trials
     - CPU seconds
     - Wall seconds
   * - limber_dff_1
     - tt_025C_1v80
     - 318
     - 176.2
     - 176.6
   * - limber_dff_1
     - ss_n40C_1v62
     - 318
     - 178.4
     - 178.7
   * - limber_inv_1
     - tt_025C_1v80
     - 52
     - 7.6
     - 7.6
   * - limber_inv_1
     - ss_n40C_1v62
     - 52
     - 6.6
     - 6.6

A flip-flop runs 118 trials in its first round (the 5 x 5 clock-to-Q tables
for both Q edges, the power and leakage trials, and both ends of each of its
20 searches) and 20 trials in each of ten bisection rounds. In the run folders
of the tt run at commit ``9d080cd`` (the 18-site layout, 168 CPU-s), the first
round took about 54 s and each bisection round 9 to 15 s. The cost is in the transients, not in starting ngspice: the models load
in about 0.4 s a round.

The flip-flop takes about 175 CPU-s a corner, so the two corners fill the two
cores for about 3 minutes. The flip-flop views still to come (limber_sdcff_1
in two SDC modes, limber_dffrs_1, limber_tdiv_1, limber_dff_2 and
limber_sdcff_2 in two modes) would bring the flip-flops at this rate to about
23 minutes on 2 cores. That fits the 60-minute CI but passes the 15-minute line
of this stage, so the searches must get cheaper before those cells are added
(``library:review:2`` in ``signoff/pending``). Time steps of 20 and 40 ps in
place of 10 ps cut the tt run to 78 s and 61 s, but those two runs differed by
up to 20% in the tables, so the step stays at 10 ps, at which signoff's own
re-simulation agrees with every table.

The routed block with the detector and the faults are the stages that will
grow next. Each is measured here when it is first built.

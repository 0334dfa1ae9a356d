CI budget
=========

CI must end within 60 minutes on a 2-core machine. The table gives the plan's
budget for each stage beside the wall time we measured for it.

Each stage below was run under ``taskset`` so that it had 2 of the machine's 8
cores, with other runs on the other cores at the same time.

The whole of ``.ci/run`` took 42 min 7 s on a clean clone of main at
``0e31e29`` with an empty ``HOME``, under ``taskset -c 0,1``, while the
datasheet and a second signoff run used four and two of the other cores. Its
log gives characterisation 765 s, pytest 253 s, and in ``signoff run
signoff/limber.toml`` logic 346 s, arcs 1,045 s, spec 1,117 s and faults 326 s.
An earlier clean-clone run at ``3baad3b`` (the first rebuild of the cell,
before its keeper cut), with less else running, took 36 min 36 s. The rows
below are single stages.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget on 2 cores
     - Measured wall time
     - What ran
   * - characterisation of the CI pair
     - 15 min
     - 735 s
     - ``taskset -c 0,1 python3 -m limber.char --jobs 2`` on a clone at
       ``6463dbe``, six cells at two corners (table below)
   * - block synthesis, place and route, GDS
     - 5 min
     - 12 s
     - ``make block``: 17 limber_inv_1, 4 limber_dff_1, 4 limber_dly4_1,
       4 limber_sdcff_1, 6 taps and the fillers (at ``b49ce96``; not timed again)
   * - signoff on the library, with faults
     - 20 min
     - 1,374 s
     - ``taskset -c 2,3 signoff run signoff/limber.toml`` at ``0e31e29``:
       logic 141 s, arcs 698 s, spec 1,097 s (sdc_toggle, sdc_gain and
       sdc_shift at two corners and three temperatures), faults 275 s (four
       patches); the checks overlap. The same run at ``6463dbe``'s sources,
       with less else running on the machine, took 1,191 s (spec 912 s)

Characterisation
----------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Trials
     - CPU seconds
   * - limber_sdcff_1
     - tt_025C_1v80
     - 770
     - 617.7
   * - limber_sdcff_1
     - ss_n40C_1v62
     - 770
     - 602.3
   * - limber_dff_1
     - tt_025C_1v80
     - 318
     - 95.7
   * - limber_dff_1
     - ss_n40C_1v62
     - 318
     - 98.2
   * - limber_dly4_1
     - tt_025C_1v80
     - 52
     - 20.2
   * - limber_dly4_1
     - ss_n40C_1v62
     - 52
     - 17.4
   * - limber_inv_1
     - tt_025C_1v80
     - 52
     - 6.1
   * - limber_inv_1
     - ss_n40C_1v62
     - 52
     - 6.2

The two limber_sdcff_1 corners run side by side on the two workers, so the
stage takes about as long as the slower of them plus the small cells. The
sdc_shift bench added for issue 16 runs three extracted cells for 12 cycles
in both modes at six points, and with it the spec check took 1,097 s of the
signoff run's 1,374 s at ``0e31e29``, past the 20 minutes of this stage.

Magic's RC extraction gives limber_sdcff_1 about 650 nodes, and in ngspice's
default sparse solver the matrix factorisation took most of each time step. With
``.option klu`` the factorisation of a five-cell sdc_gain deck took 0.61 s in
place of 2.27 s and the transient 2.0 s in place of 5.0 s, with clock-to-Q equal
to seven digits, so every deck of the characteriser and the benches uses KLU.
Before, limber_sdcff_1 took 1,066 CPU-s a corner and limber_dff_1 175 CPU-s, and
no Liberty figure moved by more than 0.02% between the two solvers.

A flip-flop with a mode pin runs each table and search once a mode, so
limber_sdcff_1 costs about six times limber_dff_1. With limber_dffrs_1,
limber_tdiv_1 and limber_dff_2 at limber_dff_1's rate and limber_sdcff_2 at
limber_sdcff_1's, the CI pair would take about 3,270 CPU-s, some 27 minutes on
2 cores, past the 15-minute line of this stage (``library:review:2`` in
``signoff/pending``).

The sdc_gain bench holds five extracted cells and runs 44 transients a corner
and temperature (100 s at tt), and signoff runs it eight times. The toggle
bench runs one 560 ns transient with a step of at most 50 ps (about 80 s), whose
samples moved by under 5 mV against a 10 ps step.

CI budget
=========

CI must end within 60 minutes on a 2-core machine. The table gives the plan's
budget for each stage beside the wall time we measured for it.

Each stage below was run under ``taskset -c 0,1`` (or ``2,3``) so that it had 2
of the machine's 8 cores, at commit ``fcafd92`` (limber_dly4_1 and
limber_sdcff_1 added, KLU in every deck).

The whole of ``.ci/run`` took 29 min 52 s on a clean clone of main at
``b49ce96`` with an empty ``HOME``, under ``taskset -c 2,3``. A second clean
clone (``435ddd7``) ran at the same time on cores 0 and 1 and took as long.
Its log gives pytest 98 s, and with the signoff time above that leaves about
11 minutes for the build, most of it characterisation.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget on 2 cores
     - Measured wall time
     - What ran
   * - characterisation of the CI pair
     - 15 min
     - 573 s
     - ``taskset -c 0,1 python3 -m limber.char --jobs 2``, six cells at two
       corners (table below)
   * - block synthesis, place and route, GDS
     - 5 min
     - 12 s
     - ``make block``: 17 limber_inv_1, 4 limber_dff_1, 4 limber_dly4_1,
       4 limber_sdcff_1, 6 taps and 247 fillers
   * - signoff on the library, with faults
     - 20 min
     - 992 s
     - ``taskset -c 2,3 signoff run signoff/limber.toml``: logic 144 s, arcs
       572 s, spec 662 s (sdc_toggle and sdc_gain at two corners and three
       temperatures), faults 327 s (four patches); the checks overlap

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
     - 439.8
   * - limber_sdcff_1
     - ss_n40C_1v62
     - 770
     - 438.6
   * - limber_dff_1
     - tt_025C_1v80
     - 318
     - 105.7
   * - limber_dff_1
     - ss_n40C_1v62
     - 318
     - 107.6
   * - limber_dly4_1
     - tt_025C_1v80
     - 52
     - 18.2
   * - limber_inv_1
     - tt_025C_1v80
     - 52
     - 6.9

Magic's RC extraction gives limber_sdcff_1 about 650 nodes, and in ngspice's
default sparse solver the matrix factorisation took most of each time step. With
``.option klu`` the factorisation of a five-cell sdc_gain deck took 0.61 s in
place of 2.27 s and the transient 2.0 s in place of 5.0 s, with clock-to-Q equal
to seven digits, so every deck of the characteriser and the benches uses KLU.
Before, limber_sdcff_1 took 1,066 CPU-s a corner and limber_dff_1 175 CPU-s, and
no Liberty figure moved by more than 0.02% between the two solvers.

A flip-flop with a mode pin runs each table and search once a mode, so
limber_sdcff_1 costs about four times limber_dff_1. With limber_dffrs_1,
limber_tdiv_1, limber_dff_2 and limber_sdcff_2 at these rates the flip-flops
would take about 17 minutes on 2 cores, past the 15-minute line of this stage
(``library:review:2`` in ``signoff/pending``).

The sdc_gain bench holds five extracted cells and runs 44 transients a corner
and temperature (100 s at tt), and signoff runs it eight times. The toggle
bench runs one 560 ns transient with a step of at most 50 ps (about 80 s), whose
samples moved by under 5 mV against a 10 ps step.

CI budget
=========

CI must end within 60 minutes on a 2-core machine. The table gives the plan's
budget for each stage beside the wall time we measured for it.

The whole of ``.ci/run`` took 40 min 15 s on a clean clone of main at
``ecd1ef6`` with an empty ``HOME``, under ``taskset -c 0,1`` (it printed
``cores: 2``), with little else running on the machine. Since ``7e64d2e`` the
setup, hold and pulse width trials step at 2 ps and their searches take 11
steps (doc/characterisation.rst), which took characterisation to 911 s,
11 s past its 15-minute line; pytest is past its 3-minute line as well. In
that run the same unchanged trials took 13% to 27% more CPU time than at
``b7dc3df`` (the delay tables and the SDC scan of limber_sdcff_1 at tt), and
the library's signoff, whose checks did not change, took 1,179 s against
839 s.

It took 23 min 59 s at ``b7dc3df`` under the same conditions. Before the
changes below it took 42 min 7 s at ``0e31e29``,
with the datasheet and a second signoff run on four and two of the machine's
other cores, and 32 min 50 s at ``bcc0cb3``, after the characteriser's change
and before the benches', with less else running. Issue 18's aim of
20 minutes with the cells then built is not met. At
``b7dc3df`` every stage was within its line.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget on 2 cores
     - At ``0e31e29``
     - At ``b7dc3df``
     - At ``ecd1ef6``
   * - install and tool check
     - 2 min
     - not split out
     - 3 s
     - 2 s
   * - layout, Magic and extraction
     - 3 min
     - not split out
     - about 15 s
     - about 12 s
   * - characterisation of the CI pair
     - 15 min
     - 765 s
     - 365 s
     - 911 s
   * - block synthesis, place and route, GDS
     - 5 min
     - not split out
     - about 10 s
     - about 14 s
   * - pytest
     - 3 min
     - 253 s
     - 179 s
     - 262 s
   * - signoff on the PCells
     - 3 min
     - not split out
     - about 33 s
     - about 34 s
   * - signoff on the library, with faults
     - 20 min
     - 1,374 s (a separate run, ``taskset -c 2,3``)
     - 839 s
     - 1,179 s

At ``b7dc3df`` the library's signoff checks took logic 86 s, arcs 514 s, spec
577 s and faults 260 s, and at ``ecd1ef6`` logic 226 s, arcs 611 s, spec 842 s
and faults 336 s; the checks overlap on the two cores. Its stage
times come from the log and the times of the files each stage writes.

Timing on this machine varies. The same trials of limber_sdcff_1's SDC scan
took 57 CPU-s in one run and 108 CPU-s in another, and 107 CPU-s when run
again alone, so a stage's time can move by a factor of two from one run to
the next. We compare runs made side by side and count trials.

Characterisation
----------------

``make bench-char`` prints the trials and CPU seconds of each kind of
measurement, a cell and corner, beside ``doc/bench_char_before.json``.
The table gives the flip-flops in the clean-clone run at ``b7dc3df``, and
before them the run with the plain bisection that the JSON file records.

.. list-table::
   :header-rows: 1

   * - Cell and corner
     - Kind
     - Trials
     - CPU-s
     - Trials before
     - CPU-s before
   * - limber_sdcff_1 tt
     - delay and slew tables
     - 100
     - 86.2
     - 100
     - 101.0
   * - limber_sdcff_1 tt
     - energy and capacitance
     - 50
     - 33.3
     - 50
     - 32.6
   * - limber_sdcff_1 tt
     - leakage
     - 16
     - 3.6
     - 16
     - 3.0
   * - limber_sdcff_1 tt
     - setup
     - 48
     - 32.4
     - 192
     - 187.4
   * - limber_sdcff_1 tt
     - hold
     - 48
     - 35.5
     - 192
     - 164.5
   * - limber_sdcff_1 tt
     - pulse width
     - 57
     - 36.2
     - 96
     - 75.6
   * - limber_sdcff_1 tt
     - SDC scan
     - 124
     - 68.1
     - 124
     - 57.3
   * - limber_sdcff_1 tt
     - total, with the rest of the run
     - 443
     - 305.0
     - 770
     - 637.8
   * - limber_sdcff_1 ss
     - total, with the rest of the run
     - 440
     - 294.7
     - 770
     - 653.7
   * - limber_dff_1 tt
     - delay and slew tables
     - 50
     - 14.7
     - 50
     - 18.4
   * - limber_dff_1 tt
     - energy and capacitance
     - 20
     - 3.5
     - 20
     - 5.4
   * - limber_dff_1 tt
     - leakage
     - 8
     - 0.5
     - 8
     - 0.7
   * - limber_dff_1 tt
     - setup
     - 24
     - 8.1
     - 96
     - 34.5
   * - limber_dff_1 tt
     - hold
     - 24
     - 7.4
     - 96
     - 31.6
   * - limber_dff_1 tt
     - pulse width
     - 23
     - 5.1
     - 48
     - 13.1
   * - limber_dff_1 tt
     - total, with the rest of the run
     - 149
     - 44.8
     - 318
     - 112.9
   * - limber_dff_1 ss
     - total, with the rest of the run
     - 153
     - 45.2
     - 318
     - 112.1

The searches now start from the committed Liberty's answers and stop on the
bisection's own lattice points, so every figure is the same to the last digit
(doc/characterisation.rst, Cost). Side by side on 2 cores each, the stage
took 933.5 s with the plain bisection and 549.7 s with the new search, and
limber_sdcff_1 took 783.3 and 766.2 CPU-s against 453.6 and 446.4. The plan's
aim of 60 CPU-s a corner for limber_dff_1 is met (44.8 and 45.2 CPU-s at
``b7dc3df``, 59.1 and 57.3 side by side). The aim of 150 for limber_sdcff_1
is not. Its tables, energy trials and SDC scan, which we left unchanged, take
about 185 CPU-s a corner on their own.

At ``ecd1ef6`` the setup, hold and pulse width trials step at 2 ps in place
of 10 ps, and each costs four to six times as much: 2.9 to 4.3 CPU-s a trial
for limber_sdcff_1 and 0.7 to 1.3 CPU-s for limber_dff_1. In the clean-clone run
at ``ecd1ef6`` the trial counts stayed as above (limber_sdcff_1 444 and 442,
limber_dff_1 150 and 152), and:

.. list-table::
   :header-rows: 1

   * - Cell and corner
     - Setup, hold and pulse width CPU-s
     - Whole run CPU-s
   * - limber_sdcff_1 tt
     - 543.6 (196, 178, 170)
     - 795.7
   * - limber_sdcff_1 ss
     - 540.4 (204, 168, 168)
     - 773.3
   * - limber_dff_1 tt
     - 66.5 (24, 26, 17)
     - 86.7
   * - limber_dff_1 ss
     - 75.6 (26, 31, 19)
     - 100.3

With limber_dffrs_1, limber_tdiv_1 and limber_dff_2 at limber_dff_1's rate,
limber_sdcff_2 at limber_sdcff_1's, and the four core cells without a clock
at about 10 CPU-s a corner each, the CI pair would take about 4,000 CPU-s,
some 34 minutes on 2 cores at the rates of ``ecd1ef6``, and the whole CI
about 59 minutes before the signoff checks of the new cells, which add more. The constraint trials' cost has to come down before
limber_sdcff_2 joins the CI pair: most of each trial is the quiet time before
the clock edge and after Q settles, which a 2 ps step crosses in small steps.

Spec benches
------------

signoff runs the project's own benches at both corners of the CI pair and at
-40, 25 and 125 C (six runs each), and sdc_gain twice more for its stretch
row. Each run's wall time in the library's signoff:

.. list-table::
   :header-rows: 1

   * - Bench
     - At ``0e31e29``
     - At ``b7dc3df``
     - What changed
   * - sdc_gain
     - 94 to 138 s
     - 55 to 81 s
     - each transient stops at the first time point at which Q has followed D
       past half the supply, and a miss stops at 2.4 ns in place of 3.0 ns
   * - sdc_toggle
     - 40 to 60 s
     - 16 to 46 s
     - two SDC changes a cycle, half a period apart, so the 276 changes take
       140 cycles in place of 279
   * - sdc_shift
     - 110 to 170 s
     - 59 to 76 s
     - a 2 ns clock with two cycles before the pattern, in place of 4 ns and
       three

Run old and new at both corners and nominal temperature, the gain bench gave
the same raw delays to the printed 0.01 ps, the toggle bench 0 corrupted
samples and the shift chain 0 wrong samples at 50 ps. At tt on the extracted
netlist both shift clockings first take wrong samples at 236 ps of skew and
none at 235 ps. ngspice's time points fell from 8,583 to 5,955 (gain, tt),
25,123 to 14,238 (toggle, tt) and 16,612 to 8,443 (shift, tt).
``tests/test_sdc_benches.py`` compares the stopped gain runs with a full-run
plain deck (``tests/cases/limber_sdcff_1_gain_full_run.sp``) on the schematic,
and ``tests/test_shift.py`` runs both clockings at the schematic's first
failing skew, where they must take the same wrong samples.

The gain bench holds five extracted cells and runs 44 transients a corner and
temperature. The toggle bench runs one transient with a step of at most
50 ps. With one change a cycle its samples moved by under 5 mV against a
10 ps step, and that comparison was not run again with two.

Tests
-----

pytest took 262 s at ``ecd1ef6``, 179 s at ``b7dc3df`` and 253 s at
``0e31e29``. At ``ecd1ef6`` it holds ``tests/test_hold_converged.py``, whose
two decks at a 1 ps step took about 50 s together with the SDC = 1 hold
cross-check in a run on this machine, and the tests that run the characteriser's constraint trials
step at 2 ps. At ``b7dc3df`` the
cross-check decks were moved to KLU, which left their figures the same to six
digits, and the SDC = 1 hold cross-check runs D 3 ps either side of the
Liberty hold in place of its own 12-step bisection (18 s in place of 86 s).

CI budget
=========

CI must end within 60 minutes on a 2-core machine. The table gives the plan's
budget for each stage beside the wall time we measured for it.

The measured run was a clean clone of main at commit ``fd548f2`` (the
cross-check of limber_inv_1), with every stage started under
``taskset -c 0,1`` so that it had 2 of the machine's 8 cores (``nproc``
printed 2) and an empty ``HOME``. Each stage was timed alone, in the order
below, with the commands in the last column. The whole of ``.ci/run`` took
68 s of wall time in the same setting.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget on 2 cores
     - Measured wall time
     - What ran
   * - install and tool check
     - 2 min
     - 2 s
     - ``pip install -r requirements.txt`` with the packages already present
   * - layout, Magic and extraction
     - 3 min
     - 5 s
     - ``make views pcells bench`` (three cells to ``.mag``, GDS and LEF, and
       18 PCell sweep points, 3 s) and ``signoff extract signoff/limber.toml``
       (2 s)
   * - characterisation of the CI pair
     - 15 min
     - 7 s
     - ``python3 -m limber.char``, both Liberty files and the Verilog models:
       limber_inv_1 at two corners, 52 trials each
   * - block synthesis, place and route, GDS
     - 5 min
     - 4 s
     - ``make block``: 16 limber_inv_1, 6 taps and 454 fillers
   * - pytest
     - 3 min
     - 7 s
     - ``make test``, 230 tests, of which the plain-deck cross-check takes
       most of the time
   * - signoff on the PCells
     - 3 min
     - 22 s
     - ``make signoff-pcells``, three corners
   * - signoff on the library, with faults
     - 20 min
     - 18 s
     - ``make signoff-limber``, three cells and the routed block, no faults yet

Characterisation
----------------

``make bench-char`` characterises limber_inv_1 at both corners of the CI pair
and prints the figures below. CPU seconds are those of the ngspice process
and of the measurement thread. In the same clean clone and setting it printed:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trials
     - CPU seconds
     - Wall seconds
   * - tt_025C_1v80
     - 52
     - 5.3
     - 6.1
   * - ss_n40C_1v62
     - 52
     - 5.2
     - 6.0

Both are under the aim of 20 CPU-s per cell and corner for an inverter. Each
run is one ngspice process that loads the models once (about 0.4 s) and then
runs its 52 transients and two operating points in sequence. The two corners
ran side by side on the two cores, 6.1 s for both.

The flip-flops' constraint searches, the routed block with the detector and
the faults are the stages that will grow. Each is measured here when it is
first built, before tables or cells are added to it.

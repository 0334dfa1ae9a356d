CI budget
=========

CI must end within 60 minutes on a 2-core machine. The table gives the plan's
budget for each stage beside the wall time we measured for it.

The measured run was a clean clone of main at the commit that added this note,
with every stage started under ``taskset -c 0,1`` so that it had 2 of the
machine's 8 cores (``nproc`` printed 2) and an empty ``HOME``. Each stage was
timed alone with ``make TARGET``. The whole of ``.ci/run`` took 59 s of wall
time in the same setting.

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
     - 3 s
     - ``make all``: two cells to ``.mag``, GDS and LEF, and 18 PCell sweep points
   * - characterisation of the CI pair
     - 15 min
     - not built
     - 
   * - block synthesis, place and route, GDS
     - 5 min
     - not built
     - 
   * - pytest
     - 3 min
     - 1 s
     - ``make test``, 112 tests
   * - signoff on the PCells
     - 3 min
     - 32 s
     - ``make signoff-pcells``, three corners
   * - signoff on the library, with faults
     - 20 min
     - 22 s
     - ``make signoff-limber``, two cells and no faults yet

Characterisation, the routed block and the faults are the stages that will
grow. Each is measured here when it is first built, before tables or cells are
added to it.

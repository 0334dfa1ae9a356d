Routed block
============

The routed block ``row_block`` holds every row cell built so far.

.. list-table::
   :header-rows: 1

   * - Part
     - Cells
     - Ports
   * - inverter chain
     - sixteen ``limber_inv_1``
     - ``A`` to ``Y``
   * - shift register, mapped by ``dfflibmap``
     - four ``limber_dff_1``
     - ``D`` to ``Q`` on ``CLK``
   * - delay line
     - four ``limber_dly4_1``
     - ``E`` to ``X``
   * - Johnson counter, one ``limber_inv_1`` in its loop
     - four ``limber_sdcff_1``
     - ``J`` on ``CLK``, speed from port ``SDC``

The RTL instantiates every cell but the shift register's by name, so Yosys
keeps them as written. The synthesis script stops unless it finds exactly 17
inverters, 4 ``limber_dff_1``, 4 ``limber_dly4_1`` and 4 ``limber_sdcff_1``.
SDC comes from a port until the detector is built. The block shows that our
row cells go through synthesis, placement, routing and GDS with the kit's
tools, and that the result passes signoff's routed check. It will give way to
the detector and Johnson divider block.

The list of row cells is the Makefile's ``CELLS``, passed to OpenROAD and
Magic as ``ROW_CELLS``, so a new cell reaches the LEF reads, the cell count
and the block GDS at once.

Running the flow
----------------

From the repository's root::

    make block

The rules live in ``block/block.mk``, which the top Makefile includes. The
target builds the cell views first (``make views``) and then runs Yosys,
OpenROAD and Magic in turn. Each run empties ``build/block/row_block/`` first
and writes everything there.

.. list-table::
   :header-rows: 1

   * - Step
     - Source
     - Result in ``build/block/row_block/``
   * - synthesis
     - ``block/synth.tcl``, ``block/rtl/row_block.v``
     - ``row_block.v``, ``synth_stat.txt``
   * - floorplan, taps, power grid, placement, routing, fill
     - ``block/flow.tcl``
     - ``row_block.odb``, ``row_block.def``, ``drt.rpt``, ``drt.count``, ``figures.txt``
   * - routing check
     - ``block/drt_check.py``
     - pass or fail
   * - GDS
     - ``block/gds.tcl``
     - ``row_block.gds``

Yosys reads the typical Liberty from ``BLOCK_LIBERTY`` (default
``build/lib/limber_tt_025C_1v80.lib``), and the target stops with a message
when that file is missing. A tool error, a
missing output or any detailed-routing violation ends the target with a
non-zero status. ``block/drt_check.py`` reads the router's own count and its
``-output_drc`` report, and fails when either is missing or unreadable, when
they disagree, or when the count is not zero.

No step runs in a random mode, so no seed is set. Two runs with 2 and 4
threads gave the same DEF.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - die
     - 29.44 x 28.56 um
   * - core
     - 23.92 x 23.80 um (52 sites by 10 rows of ``limber_site``), corner at (2.76, 2.38) um
   * - utilisation
     - 52.5% (every cell but the fillers over the row area)
   * - tracks
     - the kit's offsets and pitches, from the sky130hd platform's track script
   * - ports
     - ``A``, ``Y``, ``CLK``, ``D``, ``Q``, ``E``, ``X``, ``SDC`` and ``J`` on met2
       and met3 at the die edge,
       placed by ``place_pins``

The core corner sits on whole sites and rows from the die origin.
``initialize_floorplan`` snaps the core to the row height anyway, and only on
this grid do the cells' li1 pins fall on the kit's li1 and met1 track
crossings.

Taps
----

``limber_tap_1`` is placed by ``tapcell`` in the kit's checkerboard. The
distance is not typed into the flow. ``block/tap_distance.py`` takes the tap
reach from the rule table (``rules.latchup_distance()``, 15 um from LU.2 and
LU.3 of Magic's tech file) and passes 14 um, the reach less one micron,
rounded down to whole microns. The margin is needed because ``tapcell`` puts
the first tap of a row about one distance from the row start, nothing nearer
ties a cell at that end, and LU.2 and LU.3 are strict bounds.

The first inverter-only run placed 6 taps, one in each even row and one in the
top row, each 13.8 um from the row start, and the same flow with the distance
set to 15 and to 16 um also passed the routed check. Global placement left both
ends of every row to fillers, which hold no diffusion, so that block did not
exercise the margin. It will matter once cells reach a row start.

Power grid
----------

- Rails on met1, 0.34 um wide, follow the cells' rails at every row edge.
- Straps on met4 (vertical) and met5 (horizontal), 1.6 um wide, at a 10 um
  pitch, 4 um from the core corner, so each supply has two straps on each
  layer.
- The rails join the met4 straps through via stacks, and the met4 straps join
  the met5 straps. The met5 straps are the block's ``VPWR`` and ``VGND`` pins.
- ``VPB`` and ``VNB`` of every cell are joined to ``VPWR`` and ``VGND``.

A routing trial before this flow, on a 40 um core at the kit's strap pitches,
got two straps a layer, and pdngen left met5 with no via and gave no warning.
The flow therefore counts the straps and vias of each supply after ``pdngen``
and stops when a supply has fewer than two straps on met4 or met5, or no via
to met4 or met5. The flow with a 27 um pitch in this core stopped there, with
one strap a layer.

Routing and fill
----------------

- Signal routing uses met1 to met5 (``set_routing_layers -signal met1-met5``).
  The installed OpenROAD refuses ``detailed_route -bottom_routing_layer``
  (DRT-0509).
- The li1 pins are reached from met1 through ``L1M1_PR_MR`` vias (40 in the
  final run).
- A first run with ``limber_dff_1`` stopped in pin access (DRT-0073, no access
  point for ``D``): the CLK bus's met1 landing sat 0.136 um, corner to corner,
  from the met1 of a via on the D pin, against 0.14 um. The landing now sits on
  the CLK pin's own li1, clear of it.
- After routing, ``limber_fill_1`` fills every empty site, because an empty
  site breaks the n-well (nwell.1, nwell.2a). The flow then checks that the
  cells cover the whole row area.

GDS
---

Magic writes the GDS. The cell GDS in ``build/gds`` carries nsdm and psdm bands
that ``limber/implants.py`` adds after Magic writes each cell, and a block drawn
from the ``.mag`` cells would lose them. ``block/gds.tcl`` therefore reads each
cell's GDS after ``gds readonly true``, then the kit's technology LEF for its
vias, then the DEF, and writes the block. Magic copies a read-only cell
byte for byte (its log says "Copying output for cell limber_inv_1 from
build/gds/limber_inv_1.gds"), so the bands stay as drawn. Signoff's routed
check confirms that the block uses every row cell as now drawn.

Results
-------

The figures are from the final run. The wall time was measured on an 8-core
machine limited to 2 cores with ``taskset``, against a budget of 5 minutes for
this stage.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Command
   * - ``limber_inv_1``, ``limber_dff_1``, ``limber_dly4_1``, ``limber_sdcff_1``, ``limber_tap_1``, ``limber_fill_1``
     - 17, 4, 4, 4, 6, 247
     - ``make block`` (``figures.txt``)
   * - detailed-routing violations
     - 0
     - ``make block`` (``drt.count``, ``drt.rpt``)
   * - wall time on 2 cores
     - 15.3 s
     - ``/usr/bin/time taskset -c 0,1 make block``, including ``make views``
   * - routed check
     - pass, 9 of 9 items (each cell as drawn, LVS with 282 devices, DRC in Magic and KLayout)
     - ``signoff run signoff/limber.toml`` at commit ``efe8ed5``, with the ``[routed]`` section below

The block's results are named in ``signoff/limber.toml``::

   [routed]
   odb = "build/block/row_block/row_block.odb"
   gds = "build/block/row_block/row_block.gds"

Open points
-----------

- Timing is not run. The block has no SDC and no OpenSTA step, the shift
  register's clock is routed as a plain signal net with no clock tree, and the
  routed check does not judge timing, antennas or density.
- Yosys warns that ABC failed to rename its cached SCL conversion of the
  Liberty (``/tmp/yosys-liberty-scl-cache-0``) and read the Liberty text
  instead. The warning comes from that cache, not from the Liberty, and the
  block is unaffected because it leaves ABC no logic to map.

Cell template
=============

Every limber cell is 2.38 um high, seven met1 pitches, and a whole number of
0.46 um sites wide (``limber_site``, symmetry Y). The template does not abut
the kit's cells. The numbers live once, in the rule table ``limber/rules.py``,
and every generator reads them from there.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Power rails
     - met1, 0.34 um wide, centred on y = 0 (VGND) and y = 2.38 um (VPWR), with an
       li1 rail under each joined by one mcon on every li1 track
   * - Signal pins
     - li1, one li1 width square centred on a track crossing: y = 0.17 + 0.34k
       (0.51 to 1.87 um) and x = 0.23 + 0.46k
   * - Supplies
     - VPWR, VGND, VPB (n-well) and VNB (p-well label), as in the kit
   * - Taps
     - row cells are tapless, and ``limber_tap_1`` ties the wells within the
       latch-up distance that ``rules.latchup_distance()`` reads from Magic's
       tech file (15 um, LU.2 and LU.3)

Device rows
-----------

The n-well edge is at y = 1.19 um in every cell. The nfets sit between
y = 0.235 um and 0.83 um, the pfets between 1.425 um and 2.145 um, so one finger
is at most 0.595 um (n) or 0.72 um (p) wide. The poly contact band is centred
on y = 1.105 um between them. Every nfet is 0.42 um or wider, because Magic
extracts scnfet as ``sky130_fd_pr__nfet_01v8``, which has no model bin under
0.42 um.

Diffusion keeps 0.135 um and poly 0.105 um from every cell edge, half of
difftap.3 and poly.2, so that a flipped or side-by-side neighbour stays legal.

Implants
--------

Magic grows nsdm and psdm 0.125 um past each diffusion and cannot paint them
directly. In our first abutment run the grown implants of neighbouring cells
came closer than nsdm.1 and psdm.1 allow (0.38 um), so the implants do not
simply meet at the well edge. After Magic writes a cell's GDS,
``limber/implants.py`` adds the bands that the template declares:

.. list-table::
   :header-rows: 1

   * - Cell
     - nsdm
     - psdm
   * - logic
     - from the VGND edge to 0.955 um
     - from 1.30 um to the VPWR edge
   * - tap
     - a 0.19 um strip at the VGND edge, and from 1.335 um to 2.19 um
     - from 0.19 um to 0.92 um, and a 0.19 um strip at the VPWR edge

Every cell edge thus carries nsdm at VGND and psdm at VPWR, and the corner
where a tap cell meets a logic cell keeps 0.38 um between like implants. The
bands reach 0.19 um past the top and bottom edges, where they merge with the
flipped neighbour's. Any implant that Magic draws outside its band stops the
build. Signoff judges this GDS (``layout = "build/gds/{cell}.gds"``).

Tap cell
--------

``limber_tap_1`` is three sites wide. The tap's p-implant must stay inside its
0.73 um band, which holds one row of contacts, and the kit's extraction values
put 0.84 kohm on each p-tap contact in the worst variant. Three contacts in
parallel keep the tie well under the 500 ohm of the tap_tie row.

PCells
------

The fingered FET, taps, guard ring and via stacks are signed off alone by
``signoff run signoff/pcells.toml`` over 18 sweep points. Two limits of the
FET come from that run rather than from the DRC manual:

- Source and drain contacts keep 0.055 um from the gate, the value outside
  areaid.standardc, because a cell that holds only pfets gets no standard-cell
  marker in the GDS that Magic writes.
- A finger is at most 1.65 um wide. With Magic's RC extraction, wider single
  fingers lost more than 10% of their saturation current (fet_drive) because
  the extracted source and drain resistance grows along the finger, and pfet
  sources shared by two fingers pass twice the current through one contact
  column.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Area (um2)
     - Devices
   * - limber_inv_1
     - 3
     - 3.2844
     - nfet 0.52/0.15, pfet 0.72/0.15
   * - limber_tap_1
     - 3
     - 3.2844
     - three p-tap and three n-tap contacts
   * - limber_fill_1
     - 1
     - 1.0948
     - none (rails, n-well and implant bands only)
   * - limber_dly4_1
     - 7
     - 7.6636
     - four inverters, each nfet 0.52/0.15 and pfet 0.72/0.15
   * - limber_sdcff_1
     - 37
     - 40.5076
     - 39 (limber_dff_1's 20, the master keeper's cut nfet, the SDC inverter,
       the NAND, the selector, the slave clock gate, and the gated output
       inverter with its own SDC inverter)

The areas are the figures of ``signoff run signoff/limber.toml``.
limber_fill_1 has no logic, so signoff's logic and arcs checks pass it by
and the fill bench stands in. Its two rows hold the n-well band and both met1
rails from edge to edge (no uncovered area, read from the cell's GDS) and the
static current from VPWR and VPB at each corner's supply (at most 1 pA, from
ngspice on the extracted netlist). The kit's
``sky130_fd_sc_hd__inv_1`` is 3.7536 um2, the area goal of limber_inv_1.

limber_dly4_1 is one stage of the PVT detector's delay line, four
limber_inv_1 inverters in series. The gates keep the logic length of 0.15 um,
because the line must track logic delay over PVT. The inverters sit in two
pairs, each sharing one rail strip, with a diffusion break between the pairs.
The first drain loops round the A contact along the li1 channels, and the
third gate's contact sits over the break on the second drain. All wiring is li1, so
every met1 track is left to the router.

The diffusion of the two pairs fills six sites exactly, but six sites leave no
room for the fourth gate contact. Its driver can reach it on li1 only if the
output drain crosses the contact row to its right, which needs 0.025 um more
than the li1 keep-out at the cell edge allows. With a met1 strap to that
contact instead, the row still comes 0.035 um short, so we use seven sites.

limber_sdcff_1 is 37 sites, 2.31 times limber_dff_1, against the library's
goal of 1.6 (at most 25 sites). It keeps limber_dff_1's latches as they are
drawn, with the master inverter and the slave pass nfet widened and a third
nfet at the foot of the master keeper's pull-down, all through parameters of
the same generator (``latches()`` in ``limber/layouts/dff_1.py``; the rects
it draws for limber_dff_1 were compared before and after and are the same).
The cut nfet stands where the master's rail strip stood, its gate contact
(li along x) one contact pitch past the master_b contact, and it takes
``clk_s`` through an mcon on that contact and a met1 drop to the 0.85 um
track, which carries ``clk_s`` left from the slave. It moved the rest of the
cell 0.5 um right and added one site. That mcon's met1 pad comes within a
spacing of the 1.19 um track over the master, so inner met1 in this cell
reaches three of the five pin tracks where the template leaves three free. li
can not take ``clk_s`` down to the 0.85 um track there, because the master's
two li runs fill the channels under and over the contact row. That stands as a
listed miss (``library:miss:sdcff_met1_tracks``); the routed check and ``make
block`` passed with it. The rest is placed for wiring rather
than for area.

The template gives a cell two met1 tracks, at y = 0.85 and 1.53 um, beyond li1
and poly. Over the latches they carry the two latch clocks, and this cell has
three (``clk_m`` for the master's true clock, ``clk_s`` for the slave's, and
``clk_b``). ``clk_m`` therefore rides met2 at y = 0.45 um from the selector's
``clk_d`` side, at the far end of its link on the 0.85 um track, to the
cell's left end, where it drops to the 0.85 um track and reaches the
master's two ``clk_m`` gates, and ``clk_b`` rides met2 on the 1.53 um line
from the clock inverter back over the output stage, which leaves that track
free for SDC between the cell's two SDC inverters. This is the one cell that
uses met2 inside; its LEF gives the met2 as obstruction, and signoff's routed
check and ``make block`` (0 detailed-routing violations) passed with it.

The clock inverter's gate column bridges the CLK walls of the slave clock gate
to its left and the selector's CLK side to its right, so CLK reaches all three
in poly. The slave clock gate's nfet gate is tied to VPWR and its pfet gate to
VGND through jogs over the diffusion break before it. The left end holds only
the ``clk_m`` drop (1.05 um), and the tie-offs, the two SDC inverters and the
NAND each take a diffusion of their own. No pass was made for area.

The enable nfet's drain has a cut and li of its own, joined to Q by a strap,
and the selector's ``clk_d`` side ends a diffusion, so the fault patches
``tests/faults/enable_unconnected.patch`` and
``tests/faults/selector_open.patch`` leave out that strap, and the mcon
(with its met1 pad) that joins the selector's ``clk_m`` drain on its ``clk_d``
side to the ``clk_m`` track, while the via1 to met2 there stays.

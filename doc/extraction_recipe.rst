Extraction recipe
=================

The reference network of a route is built from one flat Magic run. The layout
generator labels every net at its driver, at each far end and at every
breakpoint, ``extresist all`` writes the resistor chain between those labels to
the cell's .res.ext file, and the tool spreads each net's ground and coupling
capacitance from the cell's .ext file over the nodes of that chain. This is the
first of the two ways named in architecture, section Extraction. The second
way, slice cells, was tried on the same bus and was not taken, because Magic
gives no two-terminal resistance for a slice.

Layout and Magic run
--------------------

Each line of a generated bus carries exactly one port label, named after the
line (``victim``, ``quiet1`` to ``quiet4``), at its driver end, and one plain
label ``NAME_far`` at its far end. Both are 1 by 1 line widths and lie on the
line's own layer. The script adds the breakpoints, plain labels ``NAME_1``,
``NAME_2`` and so on, one section length apart and at the same x on every
line, so that the committed layout stays the same for every refinement level.
The script is the template templates/extract.tcl, used for every layout class.

.. code-block:: tcl

   drc off
   snap internal
   load CASE
   box values X Y X+W Y+W
   label victim_1 c metal1
   ...
   extract path RUN
   extract style STYLE
   extract halo HALOum
   puts "oxbow-reduce halo [extract halo]"
   extract all
   select top cell
   extresist tolerance 1
   extresist all
   quit -noprompt

The flat extraction that the checks compare against runs the same script
without breakpoints and without the extresist lines. Both runs are cached in
build/cache under a key over the script with the run folder left out, the
layout's content, the tech file's content and Magic's version.

``extract style`` loads the style's own ``sidehalo`` (8 um in every ngspice
style of the kit), so the halo must be set after the style. Until this was
found the script set ``extract halo 800`` first, and every run used 8 um
whatever was asked, which the windowing study showed as identical coupling at
every halo. The halo is now given in um after the style, Magic prints it back
in internal units (200 a um for these layouts, which use ``magscale 1 2``), and
a run whose printed halo differs fails. A line couples in the .ext only when
the halo is larger than its spacing. On a 100 um met1 bus at 0.14 um width the
victim read no coupling to lines 1 um away at a 1 um halo and 7.04 fF at
1.5 um, and none to lines 3 um away at 3 um and 2.71 fF at 3.5 um.

Magic places the rnode of a label at the label's lower-left corner. The
driver-to-far resistance is therefore the sheet resistance times the distance
between the lower-left corners of the driver and far labels, divided by the
width. On the trial bus this is 0.125 ohm/sq times (1000 - 0.14)/0.14 squares,
or 892.73 ohm.

Building the network
--------------------

.. list-table::
   :header-rows: 1

   * - Element
     - Taken from
     - Rule
   * - Nodes
     - ``rnode`` lines of .res.ext
     - One node for each label, named after the label.
   * - Resistors
     - ``resist`` lines of .res.ext
     - Taken as written, in ohms.
   * - Ground capacitance
     - C field of the net's ``node`` line in .ext, in aF
     - Spread over the net's nodes by length share.
   * - Coupling
     - ``cap`` lines of .ext, in aF, one for each pair of nets
     - Two nets of one length (within 1%) each spread half over their nodes
       by length share, and each share joins the nearest node of the other
       net. On a bus the nearest node lies at the same x, so each node pair
       gets the full share. Otherwise the shorter net spreads all of it, so
       that the coupling of a short crossed line lands on the victim node
       nearest the crossing and not along the whole victim.

A node's length share is half the length of each resistor that meets it,
measured between the rnode positions. The wire between the far rnode and the
wire's end is left out of the lengths, so its capacitance is carried by the
shares of the other nodes. The .ext file names each net after its port label and lists
the net's other labels in ``equiv`` lines.

The C field of the ``rnode`` lines is not used. It holds the net's coupling,
spread in the same length shares (to within 4e-7 of the net's sum on the
trial bus), and none of its ground capacitance.

The finished network must meet the checks of architecture, section Extraction,
against the flat extraction and the hand calculation of resistance.

Fill tiles
----------

Every tile of a fill layout carries a plain label ``fill_K`` at its
lower-left corner, so Magic names each tile's node after it. A tile has no
resistor and extresist leaves it out of the .res.ext. The network gives each
tile one node at the tile's centre, with the tile's ground capacitance, and
its coupling follows the rule above: a tile is shorter than the victim, so it
carries its whole coupling to the victim's nearest node, and two tiles of one
width share theirs half and half. Tiles are added in order of their centre's
x, so that the star-mesh removal sweeps them a column at a time.

The extraction checks run on this network with its tiles, against the flat
extraction of the same layout. The removal follows, before the refinement
levels are compared, and gives the reference that every later stage uses.
On the fill cases of the case table the victim couples only to the first row
of tiles on each side, and a tile couples to its neighbours in its row and
across. On the 200 um case with 0.5 um tiles the coupling to a neighbouring
tile (55.7 aF) is larger than that to the victim (48.9 aF). The removal
there leaves capacitors between victim nodes up to two sections apart (17
nodes and 64 elements at tt at 16 sections, 16 resistors, 17 ground and 31
same-net capacitors), while the 2 mm case with 3 um tiles keeps only those
between neighbouring nodes at tt (97 elements).

Checks in the main job
----------------------

``oxbow-reduce run`` on the six bus cases of the case table, at the three
corners, gave the worst values below (from its standard error, which prints
one extraction line a case and corner). Every refinement stopped at 32
sections, so each reference holds 5 nets of 33 nodes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Total capacitance against flat
     - Coupling against flat
     - DC resistance against sheet resistance times squares
     - Connected
   * - tt
     - 1.3e-13%
     - 6.7e-14%
     - 5.1e-5%
     - every port and far end
   * - ss
     - 1.2e-13%
     - 8.8e-14%
     - 8.8e-5%
     - every port and far end
   * - ff
     - 1.7e-13%
     - 6.0e-14%
     - 8.0e-5%
     - every port and far end

The capacitance checks agree to round-off because the labelled run's .ext
equals the flat one, so they guard the bookkeeping of the spreading rather
than Magic. The resistance check compares Magic's resistors with the tech
file's sheet resistance and is the one that would see a wrong layer, width or
style.

Trial
-----

Both ways were run on one bus with Magic 8.3.629 (``magic --version``), the
kit's sky130A tech file (reported by Magic as version 1.0.493), style
``ngspice()`` and the default halo. The bus has five parallel met1 lines
(``a``, ``b``, ``v``, ``c`` and ``d``), each 1000 um long and 0.14 um wide,
0.14 um apart. The met1 sheet resistance at this style is 0.125 ohm/sq. Times
were read from Magic's Tcl clock (``::tcl::clock::milliseconds``) around each
command and from the wall time of the Magic process, over three runs or
more. Lengths in Magic's files are in internal units of 0.005 um.

The flat reference is the same bus without any label, extracted with
``extract all`` alone. Each pair of neighbouring lines has 112.821 fF of
coupling, and no coupling was written between lines that are not neighbours.
The Magic process took 0.43 to 0.46 s, nearly all of it start-up, and
``extract all`` 3 to 4 ms.

.. list-table::
   :header-rows: 1

   * - Lines
     - Ground (fF)
     - Coupling (fF)
     - Total (fF)
     - Node line R (ohm)
   * - a, d
     - 46.052
     - 112.821
     - 158.873
     - 893
   * - b, v, c
     - 7.343
     - 225.642
     - 232.985
     - 893

Results with extresist
~~~~~~~~~~~~~~~~~~~~~~

The bus carried the port, far and breakpoint labels described above, and the
script above was run. ``extresist tolerance`` was left at its default (1.0) and
also set to 0.001, 0.1, 1, 10, 100, 10000 and 1000000 at 8 and 64 sections.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Files written
     - bus.ext with ``node``, ``equiv`` and ``cap`` lines, and bus.res.ext with
       ``rnode`` and ``resist`` lines.
   * - Total capacitance against flat
     - The .ext values equal the flat reference at every section count
       (0.000%), and so does the built network.
   * - Coupling against flat
     - 0.000% for every pair, in .ext and in the built network.
   * - Section resistance
     - 111.607 ohm for a 125 um section, as sheet resistance times squares.
       The last section is 111.482 ohm, because its far rnode sits 0.14 um
       from the wire end. Driver to far is 892.731 ohm against 892.73 ohm.
   * - ``rnode`` capacitance
     - Adds up to 112.821 fF on ``a`` and ``d`` and 225.642 fF on ``b``,
       ``v`` and ``c``, which is the coupling alone.
   * - ``extresist tolerance``
     - No effect. Every .ext and .res.ext held the same lines. Only the order
       of the ``cap`` lines in .ext changed, also between two runs of one
       script.

.. list-table::
   :header-rows: 1

   * - Sections a line
     - Breakpoints a line
     - rnodes, resistors
     - Section R (ohm)
     - Driver to far (ohm)
     - ``extract all`` (ms)
     - ``extresist all`` (ms)
     - Magic process (s)
   * - 8
     - 7
     - 45, 40
     - 111.607
     - 892.731
     - 3 to 5
     - 2
     - 0.43 to 0.47
   * - 64
     - 63
     - 325, 320
     - 13.951
     - 892.733
     - 4 to 6
     - 3 to 5
     - 0.48 to 0.51
   * - 65
     - 64
     - 330, 325
     - 13.732 and 13.737
     - 892.732
     - 4 to 5
     - 3 to 4
     - 0.49 to 0.52
   * - 512
     - 511
     - 2565, 2560
     - 1.741 and 1.746
     - 892.733
     - 7 to 10
     - 43 to 49
     - 1.17 to 1.22 with labels placed by the script, 0.51 to 0.72 with
       labels in the .mag file

At 65 and 512 sections the label positions fall on the 0.005 um grid, so the
sections are one grid step apart in length. Placing 2,555 labels by script took
0.72 s of the 1.2 s.

Results with slice cells
~~~~~~~~~~~~~~~~~~~~~~~~

Eight cells ``slice_0`` to ``slice_7`` were written, each with the five met1
pieces of one 125 um section and a plain label ``NET_k`` at the left end of
each piece. A parent cell without paint or labels placed them by ``use`` lines
at x = 0, 125 and so on to 875 um. The parent was extracted with ``load``,
``extract path``, ``extract style ngspice()`` and ``extract all``, and flat
with ``select top cell``, ``flatten busflat``, ``load busflat`` and
``extract all``. The same was run with 64 slices of 15.625 um, with the piece
labels made ports, and with port and far labels in the parent.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Files written
     - One .ext for each slice, with five ``node`` lines and four ``cap``
       lines. A parent .ext with ``use`` and ``merge`` lines and no ``node``
       or ``cap`` lines.
   * - Node names
     - All pieces of one line merge into one node in the parent. The
       ``merge`` lines chain them from the last slice to the first
       (``slice_7_0/a_7`` with ``slice_6_0/a_6`` and so on), and ext2spice
       names the merged node ``slice_7_0/a_7``. Flattening renames the pieces
       ``slice_0_0.a_0`` and so on, with a dot, and the flat .ext names the
       net after ``slice_0_0.a_0``.
   * - ``merge`` lines
     - Two node names. The first line of each chain also carries a
       capacitance correction in aF and area and perimeter corrections for
       each resistance class. With 8 slices this is -90.877 aF and -448
       units (2.24 um) of met1 perimeter, with 64 slices -727.014 aF and
       -3584 units.
   * - Ground capacitance against flat
     - Slices add up to 46.131 fF on ``a`` and ``d`` and 7.422 fF on ``b``,
       ``v`` and ``c``. With the merge correction this gives 46.040 and
       7.331 fF, which is -0.025% and -0.155% (11.4 aF short on every line).
       The 64 slices gave the same within 0.0001 fF.
   * - Coupling against flat
     - 14.1026 fF for each pair in each slice, 112.821 fF in all (-0.0002%,
       and -0.0005% with 64 slices). The parent added no coupling.
   * - Total capacitance against flat
     - -0.007% on ``a`` and ``d``, -0.005% on ``b``, ``v`` and ``c``.
   * - Section resistance
     - No file holds a ``resist`` line. The only resistance is the R field of
       each slice's node line, 112 ohm for 111.607 ohm by sheet resistance
       and 14 ohm for 13.951 ohm, adding up to 896 ohm against 892.73 ohm
       (+0.37%).
   * - Flattened layout
     - The .ext values equal the flat reference.
   * - Time
     - Hierarchical ``extract all`` 10 to 16 ms (8 slices) and 36 to 48 ms
       (64 slices). ``flatten`` then ``extract all`` 3 to 5 ms. Magic process
       0.41 to 0.70 s.

The R field of a node line is a lumped estimate from the shape of the whole
node, printed in whole ohms. It matches sheet resistance times length over
width for a straight piece, but it does not depend on where current enters and
leaves. A 125 um piece gave 112 ohm, the same piece with a 25 um stub at its
middle gave 134 ohm although the resistance between its ends is unchanged,
and an L of two 125 um arms gave 223 ohm. A 1 um piece gave 1 ohm (0.893 ohm
by hand) and a 5 um piece 4 ohm (4.464 ohm).

A two-terminal resistance was obtained only by running ``extresist all`` on
the hierarchical parent, with the driver and far labels on parent paint. The
piece labels then became rnodes and the chain had 111.607 ohm sections, as
in the flat run. The rnode capacitances, however, added up to 0.016 fF on
``a`` and 0.032 fF on ``b``, the parent's own residues, and not the coupling
held in the slices. This is the extresist way on a hierarchical layout rather
than a network built from slice files.

Magic behaviour seen
--------------------

No run crashed. The following was seen.

.. list-table::
   :header-rows: 1

   * - Seen
     - Consequence
   * - Labels in the parent that lie on slice paint, with no parent paint
       under them, became separate parent nodes with zero resistance and
       capacitance, and no ``merge`` line joined them to the pieces.
       ext2spice left them out. With 0.14 um patches of parent met1 under
       them they merged (corrections of -126.487 aF on ``a`` and ``d`` and
       -115.649 aF on the others, and parent ``cap`` lines of +15.795 and
       -15.795 aF), with the same net totals as above.
     - A label must lie on paint of the cell that carries it.
   * - The perimeter correction is 56 units for each slice (448 for 8
       slices), although 8 slices abut at only 7 places. The merged node's
       met1 perimeter comes out at 400000 units against 400056 in the flat
       .ext, and its ground capacitance 11.4 aF short. ext2spice of the
       hierarchy wrote the same short values (46.04024 and 7.33132 fF).
     - Slice totals are low by a fixed amount on every line.
   * - ext2spice with ``hierarchy on`` (also after ``ext2spice lvs``) on the
       slice parent wrote the coupling and the parent's corrections as
       -0.09088 fF capacitors to VSUBS, and none of the slices' ground
       capacitance.
     - The chosen way does not use ext2spice for the network.
   * - With 64 slices the parent held ``cap`` lines such as
       ``cap "slice_0_0/b_0" "slice_0_0/a_0" -1.13687e-13``.
     - Rounding residues, too small to matter.
   * - The order of ``cap`` lines in .ext changed between runs of one
       script.
     - Outputs must be compared line by line without regard to order.
   * - On a cell with no box, ``extresist all`` printed ``Couldn't find def
       corresponding to box`` and wrote no .res.ext, and Magic exited with
       status 0.
     - The script selects the top cell before extresist. A missing .res.ext
       fails the stage with the end of Magic's log quoted.
   * - A Tcl error in the script (``Error parsing "ex.tcl": invalid command
       name "clock"``) ended the run with status 0 and no .ext.
     - A failed run shows by its missing file, not by its exit status.
       ``clock`` is missing in Magic's interpreter, but
       ``::tcl::clock::milliseconds`` works.
   * - Every run printed ``WARNING: RLIMIT_NOFILE is above 1024 and
       Tcl_Version<9 this may cause runtime issues [rlim_cur=20000]`` and,
       for ``snap internal``, ``Warning:  snap setting is also changing
       units.  This usage is deprecated``. Cells written with timestamp 0
       gave ``has a zero timestamp; it should be written out to establish a
       correct timestamp``.
     - None.

Why extresist was chosen
------------------------

Extresist gives the resistance between labels as a two-terminal resistor that
matches sheet resistance times squares within 0.0002% at every section length
tried, from 125 um down to about 2 um. Slice files give only a lumped estimate
for each slice, in whole ohms, that changes with the shape of the piece and
loses about 10% to rounding on pieces of 5 um or less. Extresist takes every
capacitance from the run's own .ext, whose values equal the unlabelled flat
extraction, while slice cells lose 11.4 aF on every line to the merge
corrections and need the per-slice files, the merge chains and the parent's
own nodes and corrections to be combined. Extresist also needs nothing but
labels on the layout as drawn, so the same recipe serves a user's route, which
cannot be cut into slice cells. Run time decided nothing, because both ways
spend well under 0.1 s inside Magic on this bus.

Not tried
---------

The trial used one straight met1 bus at ``ngspice()`` only. Not tried were the
``ngspice(hrhc)`` and ``ngspice(lrlc)`` styles, other layers, vias, bends and
branches, a driver cell in the layout, a halo other than the default, two
port labels on one net, ext2spice with ``extresist on``, the extresist options
other than ``tolerance``, and a simulation of the built network.

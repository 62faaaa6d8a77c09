Reducing a user's netlist
=========================

``reduce`` takes one netlist, reduces the RC network of one route in it by
TICER and writes the same netlist with that route reduced. Only the net that
joins the driver to the far ends through resistors is reduced, and every other
line of the netlist is written unchanged. With ``--check`` the result is
simulated against the unreduced route before it is written, and with
``--spef`` the reduced route is also written as SPEF.

.. code-block:: sh

   cargo run --release --locked -- reduce NETLIST --driver-pin Xxdrv0:X \
       --far-end OUT --ext-dir RUN --threshold-ps 4 -o OUT.spice

Options
-------

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``NETLIST``
     - an ext2spice netlist written with ``ext2spice hierarchy on``, or any
       SPICE netlist of R, C and X lines
   * - ``-o FILE``
     - the output netlist
   * - ``--top CELL``
     - the route's cell (the last subcircuit of the file without it)
   * - ``--driver-pin INST:PIN``
     - the driver as an instance pin, resolved through the cell's subcircuit
   * - ``--driver NODE``
     - the driver as a node, in place of ``--driver-pin``
   * - ``--far-end NODE``
     - a far-end point of the route (repeatable)
   * - ``--threshold-ps PS``
     - the TICER threshold in ps
   * - ``--class NAME``
     - takes the coupling-weighted threshold of the class from the
       calibration file, in place of ``--threshold-ps``
   * - ``--cases FILE``
     - the case table whose calibration file (calibration.toml beside it)
       gives the threshold, tests/cases/cases.toml without it
   * - ``--ground NODE``
     - a further ground node (repeatable)
   * - ``--ext-dir RUN``
     - the folder of the Magic run's CELL.ext and CELL.res.ext files
   * - ``--strict``
     - makes every hazard an error
   * - ``--check CORNER``
     - simulates the unreduced and reduced netlists in ngspice at the corner
   * - ``--input-pin INST:PIN``, ``--input-slew-ps``, ``--load-ff``
     - the input of the check, its 20% to 80% slew and the load at each far
       end
   * - ``--spef FILE``
     - also writes the reduced route as SPEF

The threshold must be a finite number above zero. ``--threshold-ps`` and
``--class`` cannot be given together. With neither, the route is reduced at
the least coupling-weighted threshold of every class in the calibration file.
A class threshold is the least of its tt, ss and ff values (Method,
Calibration). The first comment line of the output gives the threshold and
where it came from.

.. code-block:: text

   * TICER threshold 4 ps, given by --threshold-ps

With ``--class bus`` the source reads ``the least corner value of the
coupling_weighted fit of class bus in tests/cases/calibration.toml``, and
with neither flag ``the least coupling_weighted fit of every class (class
ladder) in tests/cases/calibration.toml``, naming the class that set it. A
missing or garbled calibration file, or a class that it lacks at a corner,
stops the command before the netlist is read.

The route's net is named after its first far end as the netlist spells it
(OUT). That name is used in the summary line, the hazards and the check
failures. Supply and substrate nodes (VPWR, VPB, VGND, VNB, VSUBS and each
``--ground`` node) keep their names.

An output that is the input netlist, the case table of ``--cases`` or the
CELL.ext or CELL.res.ext of ``--ext-dir`` is refused before that file is read.
This holds under any path and through a link.

Values
------

A scale factor may be followed by a unit (``1pF``, ``5kohm``), and a resistor
value may carry ``ohm`` alone. A value whose letters start with no scale
factor (``5O``) is read as ngspice reads it, as the number alone, and is a
hazard.

A route resistor must lie within 1e-6 to 1e9 ohm and a route capacitor within
1e-6 F of zero. Outside that range the DC check and the delay moments lose
their precision in double arithmetic, so such a value is refused with its
element and line.

Reading is linear in the netlist's size, and each line is kept once. The time
and peak memory of reducing one route of a large generated netlist are given
in Netlist reading benchmark.

Rebuild from Magic's files
--------------------------

With ``--ext-dir`` the route is rebuilt from CELL.ext and CELL.res.ext by the
recipe of Extraction recipe, section Building the network. The rebuild is
needed because ext2spice with ``extresist on`` can give the driver pin and the
port one name, and can count coupling a second time as substrate capacitance.
A netlist with extresist's ``.n`` nodes is refused without ``--ext-dir``.

Neither file has an end line, so the two are checked against each other before
use:

* the .ext must end its node lines with a substrate line;
* every rnode must stand for a net of the .ext that has a node line;
* the resist lines must join the rnodes of each net into one piece;
* every port must have rnodes;
* each device must be written in both files;
* the rnodes of a net must carry the sum of the .ext cap lines that name it,
  within Magic's single-precision rounding.

A file cut at a line boundary fails one of these, and the error names both
files.

Hazards
-------

Each hazard is printed and written as a comment at the top of the output.
``--strict`` makes it an error. The hazards are:

* a net whose capacitance differs from .ext by more than 0.5%;
* parallel resistors at an instance pin;
* a resistor from a node to itself;
* a negative capacitor;
* a substrate node that is not a port;
* an instance pin moved off the port;
* an instance's VPWR, VPB, VGND or VNB pin on a node that is no port, supply
  name or ``--ground`` node;
* an instance of a cell that the file does not define;
* a value whose letters start with no scale factor.

Refinement
----------

extresist puts no node along a straight segment, so a rebuilt resistor carries
its capacitance at its two ends, and a long route times slow (by 2.0% to 2.4%
at tt on the 800 um route of tests/cases/ext2spice/long). The rebuilt route is
therefore refined before it is reduced.

Every resistor is cut into equal sections of one common segment length, and
its share of the capacitance is spread by length. A resistor no longer than a
segment stays whole. The starting segment, the 0.1% tolerance and the node
limit are those of the test layouts (Method, Refinement), but a user's route
settles on the far-end D2M alone, taken without the far-end load. A route that
would need more nodes before it settles fails with an error. The node limit
keeps each ngspice deck small. Because the short resistors at pins and vias
stay whole, a route of 13 resistors settles at a few tens of nodes, while
cutting each one 32 ways would pass the limit.

The settled network is the reference of the reduction and of ``--check``.
``reduce`` prints the segment length, the section and node counts and the D2M
of the refined and unrefined route. Without ``--check`` it states that the
references are timed in ngspice only under ``--check``. With ``--check`` the
route as rebuilt is simulated as well, and its delay is printed beside that of
the refined reference, not gated.

Check in ngspice
----------------

With ``--check CORNER --input-pin Xxdrv0:A --input-slew-ps 50 --load-ff 10``,
``reduce`` simulates the unreduced and the reduced netlist in ngspice with
their own devices. The unreduced netlist has its route rebuilt from .ext and
refined where ``--ext-dir`` is given. Each is simulated with the top cell's
body placed flat and with the top cell placed as an instance. Where the input
is no port of the top cell, only the flat form runs and the output says so.
With ``--ext-dir``, the netlist as ext2spice wrote it is simulated too, and
its difference to the refined reference is printed beside, not gated.

.. list-table::
   :header-rows: 1

   * - Item
     - Rule
   * - models
     - the kit's combined library at the corner, loaded once a deck
   * - supplies
     - VPWR and VPB at the corner's supply, the other supply, substrate and
       ``--ground`` nodes at 0 V
   * - other ports
     - every port that is neither the input nor a far end at 0 V
   * - input
     - a straight ramp on the input pin's node, whose 20% to 80% time is the
       given slew
   * - load
     - the given capacitance at each far end
   * - transient
     - one for each input edge, which doubles its window at most three times
       until every far end has settled within 1% of its rail
   * - delay
     - input at half supply to far end at half supply
   * - bound
     - the larger of 5% and 2 ps on the delay error
   * - shunt
     - ``rshunt`` at 1e12 ohm, because ext2spice with extresist leaves some
       cell ports unconnected inside the cell

The command prints the far-end delay and 20% to 80% slew of each form and
edge, and the delay error against the bound. It exits non-zero when an error
is past the bound or a measure fails.

The input pin must be an input of the driver instance (the instance of
``--driver-pin``, or with ``--driver`` an instance with a pin on the driver
node). Its node must be off the route and must be no supply or ground node.
Otherwise, or where the instance or pin is unknown, the command stops before
anything is written, with an error that names ``--input-pin`` and the line of
the netlist.

A node that holds supply pins but has no supply name is tied by the pins' own
names in every deck (VPWR and VPB to the corner's supply, VGND and VNB to 0
V), and stderr says so in one line for each node. A node that holds both kinds
of pin, or one that is on the route or is the input node, stops the command
before ngspice runs.

The input ramp must end before half of each transient's stop time. A measured
delay or slew that is not above zero fails the check with its value. A ramp
far slower than the driver gives such a value (``--input-slew-ps 1e9``
measures a rise delay of about -94.9 us).

Writing the outputs
-------------------

With ``--check``, the reduced netlist is written under a temporary name in the
output's folder and simulated from there. It is renamed to the output only
after every delay is within its bound. The decks, ngspice logs and
unreduced.spice go to a run folder under TMPDIR, which a passing check
removes. When a delay is past its bound or a check cannot run, the temporary
file is removed, an earlier output is left as it was, and the run folder is
kept and its path printed once on stderr (``kept the run folder PATH``).

With ``--spef`` the SPEF is read back by the tool's own reader against the
network before anything is written. The netlist and the SPEF are then written
under temporary names beside their targets and renamed into place together,
with ``--check`` only after every check has passed. A failure therefore leaves
both earlier outputs as they were.

SPEF
----

``--spef FILE`` writes the reduced route as IEEE 1481 SPEF of its cell, in
units of 1 PS, 1 FF and 1 OHM. The design is the top cell.

.. list-table::
   :header-rows: 1

   * - Item
     - Written as
   * - ``*PORTS``
     - every port of the cell: each far end as an output (O), each supply or
       ``--ground`` port as inout (B) and every other port as an input (I)
   * - the route
     - one ``*D_NET`` named after its first far end, driven by the driver pin
       (``*I xdrv0:X O *D sky130_fd_sc_hd__buf_8``, the instance named without
       the X of its SPICE card) and ending in its ports (``*P OUT O``)
   * - inner nodes
     - ``OUT:1``, ``OUT:2`` and so on
   * - a neighbour that is a port of the cell and holds no instance pin (NB)
     - a ``*D_NET`` of one node driven by its port, with its coupling listed
       under both nets
   * - capacitance to a supply node (VPWR, VGND, an instance's supply pin such
       as xdrv0/VNB)
     - ground, as in the netlist
   * - coupling to any other node
     - capacitance to ground on the route's side

A net of one node cannot annotate the pins on it, so coupling to a node that
is no port is written as ground capacitance. Each such node is named on stderr
and in a comment at the top of the file (``coupling of 0.0320201 fF to
xdrv0/a_27_47#, no port of the cell, is written as capacitance to ground``).

Every far end must be a port of the cell, the driver node must not be one, and
no other instance pin may be on the route. The cell, its ports, the driver
instance and its pin must have plain names (letters, digits and _). With
``--driver`` in place of ``--driver-pin``, the driver node must hold exactly
one instance pin.

OpenSTA check
-------------

With ``--check`` and ``--spef``, OpenSTA (``sta``) reads the staged SPEF with
the corner's kit Liberty (sky130_fd_sc_hd from $PDK_ROOT) and a Verilog top of
the cell. The Verilog declares every port and places the driver instance with
the pins that the Liberty gives its cell. The driver's input pin must be on a
port of the cell.

templates/sta_delay.tcl sets the input port's transition from
``--input-slew-ps`` in the library's slew thresholds, loads each far-end port
with ``--load-ff`` and reports the arrivals at the input port, the driver pin
and each far end. Every net must be annotated with its own connections and
agree with the network in capacitance within 0.1%. Any Warning or Error line
of OpenSTA, any line not understood and any missing arrival fail the command.

The delay from the input port to each far end is printed for each edge beside
ngspice's delay of the reduced netlist in the flat form. It is split into a
driver part (input to driver pin) and a wire part (driver pin to far end). It
is not gated, because a user's route has no committed table.

The test routes of tests/cases/ext2spice at tt give these delays on commit
603e408, with ``--ext-dir`` of extresist and ``--threshold-ps 4 --input-pin
Xxdrv0:A --input-slew-ps 50 --load-ff 10``.

.. list-table::
   :header-rows: 1

   * - Route
     - Edge
     - OpenSTA (ps)
     - Driver part (ps)
     - Wire part (ps)
     - ngspice (ps)
     - OpenSTA against ngspice
   * - route_top, 300 um
     - rise
     - 148.069
     - 138.619
     - 9.450
     - 150.713
     - -1.75%
   * - route_top, 300 um
     - fall
     - 157.226
     - 147.890
     - 9.337
     - 160.971
     - -2.33%
   * - route_long, 800 um
     - rise
     - 250.878
     - 200.738
     - 50.140
     - 256.784
     - -2.30%
   * - route_long, 800 um
     - fall
     - 214.422
     - 166.882
     - 47.540
     - 225.113
     - -4.75%

Note that ngspice simulates the instance's own extracted devices, while
OpenSTA takes the driver from the kit's tables.

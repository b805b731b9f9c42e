.. ----------------------------------------------------------------------------
.. layout.rst  drawn leaves of the modulator
.. ----------------------------------------------------------------------------

=============================
bohea-shaper drawn leaves
=============================

The first integrator is drawn as the leaf ``integrator1_leaf`` by
layout/integrator1.py, one klayout.db script on the kit's PCells (nmosHV,
pmosHV, cmim, ptap1, ntap1) that writes its own straight wires. ``make
layout`` builds build/gds/integrator1_leaf.gds, which is never committed, and
``make layout-png`` redraws the picture below from the same script.

.. image:: integrator1_layout.png
   :width: 100%

1 Floorplan
===========

The leaf is 400.9 um by 291.9 um. It has three parts around one wiring
channel, listed in the table below with their positions in the leaf.

.. list-table::
   :header-rows: 1

   * - Part
     - Cell
     - Place
     - Contents
   * - switches
     - switches_part_body
     - lower left, 258.8 um by 19.7 um
     - chopper (two transmission gates at each position), input sampling
       and reference transmission gates, the two
       steering NOR gates, the summing-node NMOS switches
   * - ota1
     - ota1_part_body
     - lower right, 128.1 um by 82.8 um
     - ota1_core and ota1_cmfb with its four MIM capacitors
   * - capacitors
     - caps_part_body
     - top, 245.8 um by 131.3 um
     - trim array, common-centroid array of Cin and Cref, Cint

Every part brings its nets to one edge as straight stubs: Metal2 up from the
parts below the channel, Metal4 down from the part above it. Each net has one
Metal3 track in the channel, and every stub runs straight to its track with a
via there. Clocks take the lowest tracks, next to the switch part, and the
summing-side nets (tinp, tinn, tra, trb, sump, sumn) the highest, next to the
capacitor array, with 3 um between them. Every port is labelled on its
Metal3 track in the top cell. The true trim lines trim0 to trim4 reach no
device and are labelled on short Metal3 pads at the left of the channel.

The tracks of the two sides' summing-side nets (sump and sumn, tinp and
tinn, tra and trb) run over the same span. sump and tinp still sit higher
than sumn and tinn, so their stubs from below are longer, and Metal1 strips
2.4 um wide under the sumn and tinn tracks (50 um and 26 um long, from their
first stubs) make up the difference. In the merged extraction that ``make
extract`` writes, each side's summing node, input top plate and reference
top plate then carry the same capacitance to quiet nets (avss, avdd, vcm
and the clocks) within 0.1 fF, summed from its coupling capacitors by a
script that is not committed.
A difference there turns the common-mode settling of the summing nodes late
in phase 2 into an error of x1 of one sign (design failure notes, section
4.21).

2 Matching
==========

The input pair is split into units in two rows, ABBAABBA over BAABBAAB,
with a dummy at each row end tied to the tail, in its own n-well tied to the
tail. The tail device is split in two halves beside the upper pair row. The
sinks and the CMFB share of the sinks are two rows of units, each row
mirrored about the axis with n and p swapped and the second row swapped again,
so each device's units share the array's centre, with a dummy tied to avss at
every row end. The PMOS sources and cascodes are placed in mirrored halves.

Cinp, Cinn, Crefa and Crefb are four units each (Cin 12.86 um by 12.855 um,
Cref 12.66 um by 12.61 um) in a 4 by 4 array whose rows are ABCD, CDAB, BADC
and DCBA. Every row and every column holds each capacitor once, so each
capacitor's centroid is the array's centre and a linear gradient cancels.
The array sits inside a ring of 20 dummy units with both plates on avss. Top
plates leave on TopMetal1 tabs to Metal4 trunks in the gaps between columns,
and bottom plates drop to Metal3 trunks under the columns. The routing of
every unit is the same for all four capacitors, so its coupling between top
and bottom plates adds to Cin and Cref alike.

The trim array holds, for each reference capacitor, 31 identical branches in
groups of 16, 8, 4, 2 and 1: a 1.14 um by 1.145 um unit from the top plate to
the group's middle node in series with a 3.36 um square unit from the middle
node to the bottom plate, and each group's two reset switches from vcm.

3 Wiring and the level above
============================

Metal1 and Metal2 wire the devices, Metal3 and Metal4 the parts and the
channel, Metal5 and TopMetal1 the capacitor plates. The leaf keeps its two
loop-break pairs apart (otap and otan against outp and outn, cmsense against
cmgate) and brings the summing nodes sump and sumn out as ports. The straps
that join each pair belong to integrator1.spice, the level above, and are not
drawn, so their few femtofarads on nets that carry picofarads are left out of
every extracted figure.

4 Other drawn leaves
====================

Every other leaf is drawn by its own short script in layout/ on the same
primitives (layout/primitives.py: rectangles, wires, via stacks, labels and
PCell placement), with no router. integrator2.py draws its switch part,
capacitor dummy ring and floorplan with the functions of integrator1.py on
its own tables, and bias.py uses the row helpers of integrator1.py. Each leaf has a
configuration of kind analog in signoff/ that judges it alone on its merged
extraction, with DRC, LVS and one row, and the modulator's configuration
simulates every extraction in place of its schematic. The table below gives
each leaf with its row (``signoff run signoff/NAME.toml -j 1`` on the merged
extraction of each, before the clean-clone CI run).

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size
     - Wiring
     - Row on the leaf alone
     - Worst, at
   * - integrator2_leaf
     - 270.5 um by 202.0 um, 0.0546 mm2
     - 977 fF
     - ota2_phase_margin, at least 60 deg
     - 76.2 deg, fast
   * - comparator
     - 21.2 um by 40.8 um, 0.00086 mm2
     - 70 fF
     - comparator_decision, at most 10 ns
     - 2.17 ns, slow
   * - clockgen
     - 58.3 um by 19.0 um, 0.00111 mm2
     - 67 fF
     - clock_gap_min, at least 1 ns
     - 1.24 ns, fast
   * - levelshift
     - 104.6 um by 22.2 um, 0.00232 mm2
     - 108 fF
     - levelshift_up, 0 failures
     - 0 at every corner
   * - bias
     - 116.5 um by 28.7 um, 0.00334 mm2
     - 261 fF
     - bias_startup, at most 10 us, ramps of 1 and 100 us
     - 0.19 us, cold

integrator2_leaf follows the first integrator's floorplan, the switch row
and ota2 under one channel and the capacitors above it. ota2's pair, sinks,
cascodes, sources and tail halves are mirrored about one axis with n and p
swapped. Cs2, Cref2 and Cint2 are one MIM each (design failure notes,
section 4.10), in two rows of three with each pair point-symmetric about the
array's centre, inside a ring of 14 dummies.

The comparator's input pair is a cross-quad, and the latch halves, the
isolating inverters and the SR latch are mirrored about the pair's axis. The
latch-node lanes are parted by avss shields, and the fall nodes' coupling to
the two sides agrees within 0.001 fF (design failure notes, section 4.15).
Its planted fault, a patch that takes the gate of one finger of each
cross-coupled NMOS from its own side, is refused by LVS.

clockgen draws the two phase paths mirrored, so both phases see the same
wiring. Its leaf bench loads each phase line with the charge it draws in the
modulator.

The level shifter places its six up-shifters as identical slices on a
15.0 um pitch and its two down-shifters on a 7.2 um pitch, with the dvdd and
avdd domains in wells and rails of their own. The kit's sg13g2_buf_1 is read
from the kit's standard-cell GDS. The dvdd domain carries the kit's
digital-substrate markers, so that the extraction keeps dvss apart from
avss (design failure notes, section 4.16).

The bias draws each mirror device as four fingers of the unit of its diode,
placed o1 n1 st o2 and mirrored about the row centre, so every copy shares
its diode's centroid, with a shorted dummy at each row end. XRr lies between
two shorted rppd dummies. The schematic gives every mirror device the
fingers that are drawn (design failure notes, section 4.13). Five
substrate ties lie on the avss rail, spread evenly from the left end of the
rows to the kick device at a 19.6 to 19.7 um pitch, so every part of each
NMOS active lies within 20 um of a tie, the distance of the kit's rule
LU.b. The kit's DRC deck passes an active shape when any part of it lies
that near, so each part was measured on the GDS of every leaf by a short
KLayout script that is not committed: none has a part beyond 20 um.

.. image:: integrator2_layout.png
   :width: 100%

.. image:: comparator_layout.png
   :width: 40%

.. image:: clockgen_layout.png
   :width: 60%

.. image:: levelshift_layout.png
   :width: 100%

.. image:: bias_layout.png
   :width: 100%

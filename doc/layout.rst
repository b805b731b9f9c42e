.. ----------------------------------------------------------------------------
.. layout.rst  drawn first integrator
.. ----------------------------------------------------------------------------

===============================
bohea-shaper first integrator
===============================

The first integrator is drawn as the leaf ``integrator1_leaf`` by
layout/integrator1.py, one klayout.db script on the kit's PCells (nmosHV,
pmosHV, cmim, ptap1, ntap1) that writes its own straight wires. ``make
layout`` builds build/gds/integrator1_leaf.gds, which is never committed, and
``make layout-png`` redraws the picture below from the same script.

.. image:: integrator1_layout.png
   :width: 100%

1 Floorplan
===========

The leaf is 362.5 um by 291.9 um. It has three parts around one wiring
channel, listed in the table below with their positions in the leaf.

.. list-table::
   :header-rows: 1

   * - Part
     - Cell
     - Place
     - Contents
   * - switches
     - switches_part_body
     - lower left, 220.4 um by 19.7 um
     - chopper, input sampling and reference transmission gates, the two
       steering NOR gates, the summing-node NMOS switches
   * - ota1
     - ota1_part_body
     - lower right, 128.1 um by 82.8 um
     - ota1_core and ota1_cmfb with its four MIM capacitors
   * - capacitors
     - caps_part_body
     - top, 235.4 um by 131.3 um
     - trim array, common-centroid array of Cin and Cref, Cint

Every part brings its nets to one edge as straight stubs: Metal2 up from the
parts below the channel, Metal4 down from the part above it. Each net has one
Metal3 track in the channel, and every stub runs straight to its track with a
via there. Clocks take the lowest tracks, next to the switch part, and the
summing-side nets (tinp, tinn, tra, trb, sump, sumn) the highest, next to the
capacitor array, with 3 um between them. Every port is labelled on its
Metal3 track in the top cell. The true trim lines trim0 to trim4 reach no
device and are labelled on short Metal3 pads at the left of the channel.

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
Cref 12.655 um by 12.61 um) in a 4 by 4 array whose rows are ABCD, CDAB, BADC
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

Sampling detector layout
========================

The sampling detector and its pump (``sspd``) is the one drawn block of
cobquad. ``layout/sspd.py`` draws every device and wire with klayout.db
shapes and writes ``build/layout/sspd.gds`` (``make layout``); the GDS is not
kept in git. The block is 41.5 um wide and 86.4 um tall.

.. image:: plots/layout.png
   :width: 45%

The picture is the drawn layout that ``make layout`` wrote for the sign-off
run below (``layout/plot.py``, the kit's layer colours; wells, diffusion,
poly, li and metals).

Floorplan
---------

The block is a stack of device rows, mirror-symmetric about x = 0 where the
circuit is differential. Every row has its gate lanes (met1) below the
diffusion and its source and drain lanes above it, and ends in a tap rail:
pfet rows sit in n-well with a vdd n-tap rail, nfet rows on the substrate with
a vss p-tap rail. Straps of met2 at both sides join the rails. One met2 trunk
a net joins its lanes in different rows.

.. list-table::
   :header-rows: 1

   * - Row, bottom to top
     - Devices
     - Why there
   * - sampler
     - XMsp, XMsn and their dummies, two pfet strips of w = 4 um mirrored
     - the clocks enter at the bottom edge and stay below it
   * - pair
     - XM1, XM2 as A B B A, two-finger islands of 1.25 um, shorted dummies at
       every island's ends
     - its gates are the hold nodes, next to the sampler
   * - bias
     - R1's four high-po units in the middle, XMib and XMtail interleaved on
       the left, XMbi and XMten on the right
     - the pair's sources reach the resistors in one row
   * - mirror_p
     - all 43 pfet mirror units on one strip of shared vdd sources: XMp1 and
       XMp2 interleaved A B B A, each leg's units grouped, shorted dummies at
       the ends
     - the pair's drains are the mirrors' gates
   * - switch_p
     - the pfet always-on and leg switches (XMsd*, XMsa*, XMsb*), each over
       the mirror units it switches
     - short mirror drains: their wiring set the pump's memory
   * - cascode_p, output_p
     - pfet cascodes of the branches, the output legs, XMbpc, XMbpt, XMbs
     - out in the middle of the block
   * - output_n, mirror_n
     - nfet cascodes and XMbnc; the nd mirror (23 units on shared vss sources,
       XMnd's units next to its switch, each leg's units toward its switch,
       shorted dummies) with the nfet switches in the same row
     - the same order as the pfet half, mirrored about out
   * - long_a, long_b
     - XMbnt, four fingers of 16 um, two a row
     - away from the pump's fast nodes
   * - logic_n, logic_p
     - the enable gates XMa*, XMe*, XMb*
     - inside a p-tap guard ring tied to vss, at the top, furthest from the
       sampler

The ports leave at the edges: ``inp``, ``inn``, ``sample``, ``sample_b``
and ``ib`` at the bottom, ``pump_en``, ``en``, ``gain0`` and ``gain1`` at the
top, ``out`` on met3 at the right side, and ``vdd`` and ``vss`` on the straps.
Every port and the inner nets ``hp`` and ``hn`` carry a label on metal in the
top cell, so the extracted netlist keeps their names.

Symmetry and shielding
----------------------

- ``sample`` and ``sample_b`` both come up the axis, ``sample`` on met2 and
  ``sample_b`` on met3 above it, and feed their lanes at x = 0, so each
  reaches the two sampler strips by equal paths.
- The sampler strips, the pair and the resistors are mirror images about the
  axis; ``hp`` and ``hn`` leave the sampler on mirrored trunks.
- The pair's two gate lanes swap at the axis (``hp`` crosses on met2, ``hn``
  on met1), so the two hold nodes have equal wiring: 6.66 and 6.65 fF in the
  extraction of the run below.
- The clock lanes lie below the sampler's diffusion and the hold nodes above
  it, with the sampler's vdd rail between them and the pair. Only the
  inputs, the pair's sources and the vdd rail cross the hold nodes' wires; no
  clock or switching line does. Each hold node has 0.1 fF of wiring to each
  clock.
- Trunks of switching nets (the clocks, ``pump_en`` and the legs' switch
  drives) keep 2 um from those of the pump's high-impedance nodes. Supply
  lanes separate ``d1`` from ``d2`` under the pfet mirrors, ``nd`` from the
  switch drives under the nfet mirror, and ``out`` from ``vcn`` in the output
  rows.

Devices
-------

Multi-finger devices share their diffusion, and an m = N device is drawn as
N fingers, which the match merges. XMsp and XMsn are two fingers of 4 um,
XM1 and XM2 four fingers of 1.25 um, XMib and XMtail two fingers of 2.5 um.
Dummy fingers have gate, source and drain on one net, which the match drops.
The schematic's sizes and connections are unchanged; its four estimated wire
loads are gone, since the extraction now carries the wiring.

Extraction
----------

Magic writes each finger as its own device: 264 devices against the
schematic's 93 lines. ``make layout`` therefore extracts with Magic
(``signoff extract``, capacitance only) and then merges each device's
parallel fingers, those of one model, width and length on the same four nets,
into one device with ``m`` fingers and their mean junction areas
(``layout/merge_fingers.py``). Every capacitor and resistor stays as
extracted. Both configurations simulate that netlist (``extracted`` of
``sspd``); signoff matches it against the schematic and finds all of Magic's
capacitance in it. On the spur bench's lock-point run at tt the merged
netlist took 23 s of CPU against 50 s for Magic's, and moved the first
cycle's charge by 0.07% (runs of 2026-12-21 under the same load).

Results
-------

The whole sign-off of the drawn block, ``signoff run signoff/sspd.toml`` on
2026-12-21 (11:11 to 11:21 UTC, SIGNOFF PASS), on the GDS that the picture
shows:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in Magic's full rules or the kit's KLayout deck
   * - lvs
     - 93 devices and 12 ports match
   * - pex
     - 553.2 fF of wiring capacitance (``sspd.wiring_fF``), capacitance only
   * - area
     - 3583.8 um² (``sspd.area_um2``)
   * - faults
     - the missing via2 on ``out`` is caught by lvs

The spur bench of that run, on the extracted detector among its neighbours'
schematics, next to the schematic at the typical corner (``signoff sim
signoff/sspd.toml spur --corner tt --schematic``, the same day):

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - Reference spur (dBc, at most -40)
     - Ripple (uV)
     - Gain (uA/rad)
     - CPU (min)
   * - tt
     - schematic
     - -84.85
     - 49.2
     - 2.93
     - 3.4
   * - tt
     - extracted
     - -79.01
     - 96.3
     - 3.14
     - 9.7
   * - ss
     - extracted
     - -79.14
     - 121.5
     - 2.40
     - 9.2
   * - ff
     - extracted
     - -82.96
     - 58.9
     - 3.69
     - 9.9

The fifth whole CI run of 2026-12-21 ran the same bench on the merged
extraction (SIGNOFF PASS, DRC, LVS and the fault as above): -79.08, -79.19
and -83.02 dBc at tt, ss and ff, ripple 96.4, 121.6 and 59.0 uV, 7.6 to
8.2 CPU minutes a corner beside the IP's run. In the same run the loop locked
on the extracted detector at every corner (0.79, 2.34 and 1.78 deg over its
last ten cycles).

The extracted detector's ripple at the typical corner is twice the
schematic's, while its charge per cycle at lock in the bench's offset run is
within 0.1 fC of the schematic's (0.87 against 0.95 fC); the cause of the
larger ripple is not isolated yet.

The legs' mirror units sit grouped under their switches rather than spread
over the strip: spread, their drains' wiring failed the bench's settling test
at tt and ss (0.55 and 0.64 fC between the opening and closing charges at
lock, over its 0.5 fC; the schematic gives 0.40 fC). Grouped, the run above
gives 0.35, 0.39 and 0.17 fC at tt, ss and ff.

Phase generator
===============

The phase generator turns the 2 GHz complementary clock into the gate drive of the switch bank. A divide-by-two makes a 1 GHz quadrature LO, a two-stage Johnson ring clocked by the LO counts the four LO periods of a 4 ns frame, and static gates combine both into one enable per output. Every window edge is then cut by a clock edge in a gate of its own, and a driver sized for the real switch gates follows. The subcircuit is ``phase_generator`` in ``spice/phase_generator.spice``. It is static CMOS on nfet_01v8 and pfet_01v8 with l=0.15 throughout.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 12 60

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - clkp, clkn
     - input
     - 2 GHz complementary clock, rail to rail. Slot k of the frame is the k-th half period, and clkp is high in the even slots
   * - phi_ip, phi_qn, phi_in, phi_qp
     - output
     - Integration windows, high in slots 0 and 4, 1 and 5, 2 and 6, 3 and 7
   * - dump
     - output
     - High from the end of slot 7 to the start of slot 0
   * - read
     - output
     - High in slots 10 and 11
   * - reset
     - output
     - High in slots 13 and 14

Every output is active high and swings rail to rail. A slot is 250 ps and a frame is 16 slots.

Divider and frame counter
-------------------------

Two differential transmission-gate latches form the divide-by-two. Latch xl1 is transparent while clkn is high and makes q1, which is high in slots 1 and 2 of every LO period. Latch xl2 is transparent while clkp is high and makes q2, high in slots 2 and 3. Both true and complement outputs sit one inverter behind the pass gates, so q1 and q1b move together. The latches take their clock straight from the pins. This puts their outputs one inverter earlier than the clock at the edge gates, which centres the enables in their slots.

The frame counter is a Johnson ring of two master-slave stages (xm1, xs1, xm2, xs2) of the same differential latch, clocked by a buffered copy of q1 (fck, fckb). It is high over these slots:

.. list-table::
   :header-rows: 1
   :widths: 12 30

   * - Bit
     - High in slots
   * - m1
     - 11 to 2
   * - s1
     - 13 to 4
   * - m2
     - 15 to 6
   * - s2
     - 1 to 8

Every state of both the divider and the ring lies on its cycle, so the block always runs. Only the alignment of the frame to the clock depends on the start, and the benches set it with ``.ic`` (see below).

Enables
-------

Each enable is a NAND2 of one LO signal and one frame bit, active low:

.. list-table::
   :header-rows: 1
   :widths: 14 30 22

   * - Enable
     - Function
     - Low in slots
   * - gipb
     - not (q1b and s1)
     - 15, 0, 3, 4
   * - ginb
     - not (q1 and m2)
     - 1, 2, 5, 6
   * - gqnb
     - not (q2b and m2)
     - 0, 1, 4, 5
   * - gqpb
     - not (q2 and s2)
     - 2, 3, 6, 7
   * - e1b
     - not (q1b and s1b)
     - 7, 8, 11, 12
   * - e2b
     - not (q2 and s2b)
     - 10, 11, 14, 15

The frame bits move one latch delay after the edge of q1 that clocks them, and at that time the LO input of every gate that reads them already holds the output. The enables therefore move only with q1 or q2, one latch and one gate after a clock edge, near the middle of a slot in which their own clock is low. This is the retiming of the gating. Enables of the clkp-gated outputs move in odd slots and those of the clkn-gated outputs in even slots.

Edge gates and merge
--------------------

Each clocked term is a NOR2 of the inverted clock and an enable (tip, tin, tqn, tqp for the phases, te1 and te2 for dump), so the term is high while its clock is high and its enable is low. A NOR3 follows, then the driver. Dump is the merge of three terms: te1 (clkp in slot 8) opens it, te2 (clkn in slot 15) closes it, and the level hold bridges the slot edges from 8 to 15. Hold is high from the middle of slot 8 to the middle of slot 15 and is made by an OAI221 of q2b, s2b, q1, s1b and m2b and a wide inverter.

The phases pass the same NOR3 as dump with two inputs tied low, so every edge of every output sees one pass gate, one NOR2, one NOR3 and one driver. In the dump NOR3, te1 is on top of the PMOS stack, so the rising edge of dump sees no stack node. te2 is one device lower, and the extra node it charges is made up by a stronger pull-down in its NOR2.

The NOR3 pull-up is strong against its pull-down, which makes every falling edge earlier than the rising edge of the next window. This skew is the gap between windows. It comes from device ratios, so it moves with the corner (see the table of results).

Read and reset
--------------

Read is a NOR3 of q2b, s2 and s1 and reset a NOR3 of fckb, m1b and m2, each followed by two inverters. They carry no clock edge, and they sit at least 100 ps clear of the windows at every corner, so their timing is loose.

Start-up state
--------------

A testbench starts the clock with clkp high and clkn low, and holds that for 200 ps before the first falling edge of clkp. The state at time zero is that of slot 14, the first falling edge of clkp opens slot 15, and the next rising edge opens slot 0 of the first full frame. These nodes are preset with ``.ic`` (without ``uic``), as ``.ic v(xdut.xphase.NODE)=...`` at the top level:

.. list-table::
   :header-rows: 1
   :widths: 12 12 40

   * - Node
     - Value
     - Meaning
   * - q1
     - vdd
     - divider, opaque latch at time zero
   * - q2
     - vdd
     - divider, transparent latch at time zero
   * - m1
     - vdd
     - frame counter
   * - s1
     - vdd
     - frame counter
   * - m2
     - 0
     - frame counter
   * - s2
     - 0
     - frame counter

With these values, the timing testbench checks every slot of the first four frames and finds the sequence of the port table from the first frame on.

Timing
------

The testbench ``phase_timing`` drives clkp and clkn through 50 ohm with 30 ps edges and loads every output with its switch gates (two nfet_01v8_lvt w=12 nf=4 on each phase, one w=16 nf=4 on dump, four nfet_01v8 w=32 nf=8 and the input of the local inverter (w=4 and 8 on read, 8 and 16 on reset) on read and reset, sources and drains at 0.6 V) and 20 fF (30 fF on read and reset) of estimated wiring. Figures are taken in the third frame, from the schematic. Gaps run from the 50% fall of one window to the 50% rise of the next, over the nine pairs of a frame with both dump edges. The enable margin is the smallest distance between an enable and an edge of the clock at its edge gate, or between hold and te1 or te2. Power is the supply current over frames 1 to 3 times vdd.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Figure (schematic)
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - Gap between windows, ps
     - 5 to 30
     - 17.1 to 22.0
     - 8.2 to 16.9
     - 20.9 to 23.3
   * - Width mismatch, ps
     - at most 2 at tt
     - 0.41
     - 0.31
     - 0.49
   * - Window width, ps
     -
     - 232.8
     - 241.7
     - 229.0
   * - Edge 20 to 80%, ps
     - at most 40 at ss_cold
     - 31.3
     - 33.7
     - 29.2
   * - Enable margin, ps
     - at least 60
     - 75.0
     - 64.5
     - 65.3
   * - Read and reset clearance, ps
     - above 0
     - 97
     - 59
     - 125
   * - Frame, ns
     - 4.0
     - 4.0
     - 4.0
     - 4.0
   * - Clock to phi_ip, ps
     -
     - 207
     - 257
     - 178
   * - Power, mW
     - about 5.5 at tt
     - 3.89
     - 3.31
     - 4.65
   * - Sequence errors
     - 0
     - 0
     - 6
     - 0

The figures come from ``signoff sim signoff/charge_sampler.toml phase_timing`` at each corner.

Departures from the plan
------------------------

The windows lag the clock pins by 207 ps at tt (257 ps at ss_cold), close to one slot. The plan gives no figure for this latency, and the top level sees it as a fixed shift of every output.

The gap between windows is set by device ratios and spans 8.2 ps at ss_cold to 23.3 ps at ff_hot. It meets the plan's 5 to 30 ps at the three corners, with about 3 ps to spare at the low end.

The block draws 3.9 mW at tt with its loads, below the plan's 5.5 mW.

The read and reset gates of the switch bank were widened to 32 um so that a leg is cleared within its reset slots, and their drivers grew to match (xprd, xprs and xdrd, xdrs). Read and reset carry no clock edge, so the heavier load makes them later. At ss_cold they now lag the windows by more than a slot, and the sequence check counts six slots in which read or reset is still high or not yet high at mid-slot. They still overlap neither each other nor a window, with 59 ps to spare before phi_ip. This case is open in ``signoff/pending`` under read-reset-timing.

Phase generator
===============

The phase generator turns the 2 GHz complementary clock into the gate drive of the switch bank and into the frame clock of the ADC. A divide-by-two makes a 1 GHz quadrature LO, a two-stage Johnson ring clocked by the LO counts the four LO periods of a 4 ns frame, and static gates combine both into one enable per window. Every window edge and both dump edges are cut by a clock edge in a gate of their own, and a driver sized for the real switch gates follows. Read and reset come from two flip-flops clocked at the clock pins, and frame is a buffered copy of the dump merge. The subcircuit is ``phase_generator`` in ``spice/phase_generator.spice``. It is static CMOS on nfet_01v8 and pfet_01v8 with l=0.15 throughout.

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
   * - frame
     - output
     - ADC clock, high in slots 0 to 7. It rises at the end of slot 15 and falls at the end of slot 7

Every output is active high and swings rail to rail. A slot is 250 ps and a frame is 16 slots. The outputs lag the slot edges at the clock pins by about one slot (see the timing tables), and that latency is common to all of them.

Divider and frame counter
-------------------------

Two differential transmission-gate latches form the divide-by-two. Latch xl1 is transparent while clkn is high and makes q1, which is high in slots 1 and 2 of every LO period. Latch xl2 is transparent while clkp is high and makes q2, high in slots 2 and 3. Both true and complement outputs sit one inverter behind the pass gates, so q1 and q1b move together. The latches take their clock straight from the pins, one inverter ahead of the edge gates, so every LO edge falls near the middle of a slot as seen by the edge gates.

The frame counter is a Johnson ring of two master-slave stages (xm1, xs1, xm2, xs2) of the same differential latch, clocked by a buffered copy of q1 (fck, fckb). The slaves move shortly after q1 rises and the masters shortly after q1 falls. The bits are high over these slots:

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

The divider has four states and the ring has four, and every one of them lies on its cycle. Any start is therefore a valid frame that begins at some slot, and frame follows it. Only the alignment of the frame to the clock depends on the start.

Enables
-------

Each enable is a NAND of one LO signal and frame bits, active low. A frame bit moves one latch delay after the q1 edge that clocks it, and at that time the LO input of every gate that reads it already holds the output low. The enables therefore move only with q1 or q2, one latch and one gate after a clock edge, near the middle of a slot in which their own clock is low.

.. list-table::
   :header-rows: 1
   :widths: 14 32 40

   * - Enable
     - Function
     - Low from the middle of slot to the middle of slot
   * - gipb
     - not (q1b and s1)
     - 15 to 1, 3 to 5
   * - ginb
     - not (q1 and m2)
     - 1 to 3, 5 to 7
   * - gqnb
     - not (q2b and m2)
     - 0 to 2, 4 to 6
   * - gqpb
     - not (q2 and s2)
     - 2 to 4, 6 to 8
   * - e1b
     - not (q1b and s1b and s2)
     - 7 to 9
   * - e2b
     - not (q2 and s2b and s1)
     - 14 to 0

The enable gates are deliberately weak, which moves the enables from the early part of the slot towards its middle at ff and -40 C. q2 and q2b carry less load than q1 and q1b, so the gates that read them (gqnb, gqpb) are weaker still.

Edge gates, hold and merge
--------------------------

Each clocked term is a NOR2 of the inverted clock and an enable (tip, tin, tqn, tqp for the windows, te1 and te2 for dump), so the term is high while its clock is high and its enable is low. te1 is high in slot 8 and te2 in slot 15. A NOR3 merge follows, then the driver. Dump is the merge of te1, which opens it, te2, which closes it, and the level hold, which bridges the slot edges from 8 to 15.

Hold is high from the middle of slot 8 to the middle of slot 15. It is an OAI221 of q2b, s2b, q1, s1b and m2b followed by an inverter, so it rises two gates after q2 falls in slot 8 and falls two gates after q1 falls in slot 15. Only the q1 branch of the OAI221 pull-up switches while hold matters, so that branch is wide and the other two are small. The OAI221 pull-down is kept narrow so that hold does not rise too soon after te1 at ff. In the dump NOR3, hold drives a small device at the supply end of the stack, which keeps its load light.

The windows pass the same NOR3 as dump with two inputs tied low, so every edge of every output sees one clock inverter, one NOR2, one NOR3 and one driver. te1 is at the top of the dump NOR3 stack, so the rising edge of dump sees no stack node. te2 is one device lower, and the extra node that it charges is made up by a stronger pull-down in its NOR2. te1 and te2 have equal sizes, so clkp and clkn carry equal loads.

The gap between windows is the skew between the rising and falling paths of this chain. The NOR3 pull-up is strong against its pull-down, which makes every falling edge earlier than the rising edge of the next window. The clock inverters have a strong pull-up and the NOR2 edge gates a weak pull-down, which balances the NMOS-driven and PMOS-driven delays of the two paths so that the gap moves little with temperature at low supply.

Read and reset
--------------

Read and reset each come from a flip-flop of two differential latches clocked at the pins, so both of their edges are clock edges. The read flip-flop takes its data on clkp rising and the reset flip-flop on clkn rising.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 22

   * - Output
     - Data
     - Data high from the middle of slot to the middle of slot
     - Clocked at the start of slots
   * - read
     - q2b and m1b and m2b
     - 8 to 10
     - 10 and 12 (clkp rising)
   * - reset
     - q1b and s1b and s2b
     - 11 to 13
     - 13 and 15 (clkn rising)

Each data signal moves only while its master latch is opaque, so it has no setup or hold race. The slave output drives an inverter and a driver. The read driver is sized for four 32 um gates and the local inverter of the switch bank, and the reset driver for eight 32 um lvt gates.

ADC clock
---------

Frame is the dump merge (udump) through four inverters. The first inverter is small because udump also sets the dump edges, and the last one drives the 30 fF of ADC pin and wiring. Frame therefore rises where dump falls, at the end of slot 15, and falls where dump rises, at the end of slot 7. It lags dump by the four inverters, about 120 ps at tt.

The ADC samples the IF pins on the rising edge of frame. The IF pins hold the read value from the end of slot 11 to the start of slot 10 of the next frame, and the rising edge of frame lies about 1.1 ns after the end of that read and 2.4 ns before the next one at every corner (frame_read_ps in the timing tables is the smaller of the two).

Start states
------------

The top-level testbenches start the block from ``.ic`` to save simulation time. They start the clock with clkp high and clkn low and hold that for 200 ps, so the state at time zero is that of an even slot, and the first falling edge of clkp at 215 ps opens the next slot. Three start-state files are placed next to each other in ``bench/``, each a different divider and counter state. They preset these nodes as ``.ic v(xdut.xphase.NODE)=...``, without ``uic``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10 10 16

   * - File
     - Slot at time zero
     - q1
     - q2
     - m1
     - s1
     - m2
     - s2
     - readm
     - resetq
   * - ``phase_start.inc``
     - 14
     - vdd
     - vdd
     - vdd
     - vdd
     - 0
     - 0
     - 0
     - vdd
   * - ``phase_start_slot4.inc``
     - 4
     - 0
     - 0
     - 0
     - vdd
     - vdd
     - vdd
     - 0
     - 0
   * - ``phase_start_slot10.inc``
     - 10
     - vdd
     - vdd
     - 0
     - 0
     - 0
     - 0
     - vdd
     - 0

readm is the master of the read flip-flop and resetq the slave of the reset flip-flop, the two latches that are opaque at time zero. Every other latch is transparent then and follows its input. With the supply held at 1.8 V at tt, each file gives the sequence of the port table relative to frame from the first rising edge of frame, which comes at 0.78 ns (slot 14), 3.28 ns (slot 4) and 1.78 ns (slot 10).

Start-up
--------

The testbench ``phase_startup`` loads the block as ``phase_timing`` does, ramps the supply from 0 to vdd in 20 ns with no ``.ic``, and runs the clock at full swing from time zero for 52 ns. It finds every rising edge of frame, takes the delay of each output behind frame from the last whole frame, and samples every output in the middle of each slot of each whole frame. A frame whose length is not 16 slots counts as an error. startup_ns is the start of the first frame without an error, and startup_sequence_errors counts the errors in every whole frame from there to the end of the run. The testbench fails with no figures if it finds fewer than eight frames, no frame without an error, or fewer than five whole frames after start-up.

While the supply rises, the differential latches of the divider can sit with both outputs near mid-supply, a balanced state outside the four logic states. The divider leaves it at 1.53 V at tt and 1.30 V at ff_hot, but at ss_cold only within about 1 ns after the supply stops rising (also when the ramp ends at 1.65 V, in a scratch copy of the testbench). Start-up at ss_cold therefore ends about 6 ns after the ramp.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Figure (schematic, bench phase_startup)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - startup_ns
     -
     - 17.9
     - 25.9
     - 18.3
   * - Whole frames after start-up
     -
     - 8
     - 6
     - 8
   * - startup_sequence_errors
     - 0
     - 0
     - 0
     - 0

At the crossings, startup_ns is 19.8 (ff, 85 C, 1.7 V), 19.4 (ss, 85 C, 1.7 V) and 17.3 (ff, -40 C, 1.9 V), each with no sequence error after it.

Timing
------

The testbench ``phase_timing`` drives clkp and clkn through 50 ohm with 30 ps edges and loads every output with the gates of the switch bank, sources and drains at 0.6 V, and with estimated wiring. Each phase sees two nfet_01v8_lvt w=12 nf=4 and 20 fF, dump four nfet_01v8_lvt w=4 and 20 fF, read four nfet_01v8 w=32 nf=8, the input of the local inverter (w=4 and 8) and 30 fF, reset eight nfet_01v8_lvt w=32 nf=8 and 30 fF, and frame 30 fF. It starts from the state of slot 14 and takes its figures in the third frame.

.. list-table::
   :header-rows: 1
   :widths: 26 52

   * - Figure
     - Definition
   * - gap_min_ps, gap_max_ps
     - From the 50% fall of one window to the 50% rise of the next, over the nine pairs of a frame with both dump edges
   * - width_mismatch_ps, width_ps
     - Spread and mean of the eight window widths at 50%
   * - edge_max_ps
     - Slowest 20 to 80% edge of the windows and dump
   * - enable_margin_ps
     - Least time between a change of an enable and an edge of the clock at its edge gate, between a change of the read or reset data and the clock edge that samples it, or between a change of hold and an edge of te1 or te2
   * - sep_min_ps
     - Least of: phi_qp falling to read rising, read falling to reset rising, reset falling to phi_ip rising
   * - pulse_edge_ps
     - Slowest 20 to 80% edge of read and reset
   * - frame_rise_ps
     - Rising edge of frame after the end of slot 15 at the clock pins
   * - frame_edge_ps, frame_duty
     - 20 to 80% rise time of frame, and its high time over its period
   * - frame_read_ps
     - Least of: read falling to frame rising, frame rising to the next read rising
   * - delay_ps
     - clkp at the start of slot 0 to phi_ip rising
   * - power_mw
     - Supply current over frames 1 to 3 times vdd
   * - sequence_errors
     - Outputs in the wrong state in the middle of a slot, behind each output's own delay, over the first four frames, plus each output whose delay from its slot edge is out of range

The testbench fails and prints no figures if any edge that it measures is missing.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Figure (schematic, bench phase_timing)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - gap_min_ps
     - at least 5
     - 13.8
     - 13.2
     - 14.2
   * - gap_max_ps
     - at most 30
     - 16.5
     - 15.9
     - 15.8
   * - width_mismatch_ps
     - at most 2 at tt
     - 0.26
     - 0.67
     - 0.23
   * - width_ps
     -
     - 235.5
     - 234.9
     - 234.6
   * - edge_max_ps
     - at most 40
     - 29.5
     - 31.7
     - 27.8
   * - enable_margin_ps
     - at least 60
     - 92.7
     - 84.7
     - 74.1
   * - sep_min_ps
     -
     - 220
     - 208
     - 223
   * - pulse_edge_ps
     -
     - 55.8
     - 63.9
     - 55.3
   * - frame_ns
     - 4
     - 4.0
     - 4.0
     - 4.0
   * - frame_rise_ps
     -
     - 310
     - 402
     - 259
   * - frame_edge_ps
     -
     - 27.7
     - 35.2
     - 24.8
   * - frame_duty
     -
     - 0.502
     - 0.499
     - 0.503
   * - frame_read_ps
     -
     - 1087
     - 1112
     - 1073
   * - delay_ps
     -
     - 205
     - 258
     - 173
   * - power_mw
     - at most 5.5 at tt
     - 3.81
     - 3.25
     - 4.54
   * - sequence_errors
     - 0
     - 0
     - 0
     - 0

The figures come from ``signoff sim signoff/charge_sampler.toml phase_timing`` at each corner. At ss_cold, dump falls 13.2 ps before phi_ip rises and rises 15.9 ps after phi_qp falls. At tt the nine gaps lie between 13.8 and 16.5 ps.

Crossings
---------

The same testbench was run at the crossings of the supply and temperature ranges with ``--corner ff_hot --at vdd=1.7``, ``--corner ss_cold --at temp=85`` and ``--corner ff_hot --at temp=-40``.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 18 18

   * - Figure (schematic, bench phase_timing)
     - Limit
     - ff, 85 C, 1.7 V
     - ss, 85 C, 1.7 V
     - ff, -40 C, 1.9 V
   * - gap_min_ps
     - at least 5
     - 15.0
     - 22.7
     - 10.3
   * - gap_max_ps
     - at most 30
     - 16.5
     - 25.6
     - 12.9
   * - width_mismatch_ps
     -
     - 0.25
     - 2.92
     - 0.23
   * - edge_max_ps
     - at most 40
     - 31.2
     - 37.8
     - 23.8
   * - enable_margin_ps
     - at least 60
     - 88.5
     - 62.5
     - 63.6
   * - sep_min_ps
     -
     - 216
     - 214
     - 224
   * - frame_read_ps
     -
     - 1086
     - 1114
     - 1067
   * - delay_ps
     -
     - 200
     - 261
     - 161
   * - sequence_errors
     - 0
     - 0
     - 0
     - 0

The gap follows the delay of the chain, so it is largest at ss, 85 C and 1.7 V, where dump also rises 25.6 ps after phi_qp falls, and smallest at ff, -40 C and 1.9 V, where dump rises 10.3 ps after phi_qp falls. The enable margin is set by hold against the fall of te1 at ss, 85 C, 1.7 V, and by hold against the rises of te2 and te1 at ff, -40 C, 1.9 V. The width mismatch of 2.9 ps at ss, 85 C, 1.7 V is a crossing, where the plan sets no limit on it.

Departures from the plan
------------------------

The windows lag the clock pins by 205 ps at tt (258 ps at ss_cold), close to one slot. The plan gives no figure for this latency, and the top level sees it as a fixed shift of every output. Frame lags the windows by about another 100 ps, which the ADC does not see because it samples IF pins that hold for 3.5 ns.

The block draws 3.8 mW at tt with its loads, below the plan's 5.5 mW.

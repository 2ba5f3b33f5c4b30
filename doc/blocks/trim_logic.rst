Trim logic
==========

The trim logic (``rtl/trim_sar.sv``) is a six-step successive-approximation search over the capacitor code. It is a standard-cell block on sky130_fd_sc_hd beside the macro, clocked by the macro's frame output, and its code outputs drive code5 to code0. The production tester measures the gain at each trial code from the IF samples and answers with one above/below bit. The result ends in a register that the fuse programmer takes as a seven-bit word with odd parity, and on every later power-up the logic reads the blown word back and drives the code pins from it.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 64

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - The macro's frame output, 250 MHz. Every register changes on its rising edge, which is the end of slot 15
   * - rst_n
     - input
     - Reset, active low. It acts at once and is released on the second rising edge of clk after it rises. Held low by the tester until the supply and clock are stable
   * - start
     - input
     - Tester strobe. A rising edge begins a search. High for at least three frames
   * - decide
     - input
     - Tester strobe. A rising edge takes the above bit as the decision on the current trial. High for at least three frames
   * - above
     - input
     - Tester bit. High when the gain at the trial code is above the threshold. Steady from one frame before the rising edge of decide until 4 frames after it
   * - fuse_in[6:0]
     - input
     - Word read from the fuse array, static after power-up. All zeros when unblown
   * - code[5:0]
     - output
     - To code5 to code0 of the macro. On a fused die the fused code. Otherwise 32 after reset, the trial code during a search and the result after it
   * - busy
     - output
     - High from the start of a search until its sixth decision
   * - done
     - output
     - High once the sixth decision has been taken, until the next start or reset
   * - fuse[6:0]
     - output
     - {parity, result[5:0]} while done is high, all zeros otherwise. The parity bit makes the number of ones odd
   * - fused
     - output
     - High from the third frame edge after rst_n rises when fuse_in holds a word with odd parity. fuse_in must be steady by then

Operation
---------

rst_n resets every register at once, but the logic leaves reset on a frame edge, two edges after rst_n rises, so that every register leaves it on the same edge. In the next frame the logic senses fuse_in. A word with odd parity sets fused, the code pins take its low six bits, and start is ignored from then on, so a trimmed die holds its code until the next power-up. All zeros, an even-parity word or an unknown word leave fused low and the search free.

start, decide and above come from the tester with no timing relation to frame, so each passes two flip-flops before the logic uses it, and start and decide act on their rising edges. The code therefore moves two to three frames after a strobe's rising edge, plus the registers' clock-to-output delay, and a metastable first stage can add one more frame. The tester waits 4 frames before it counts the settling of the IF.

A start sets the code to 100000. Each decision keeps the trial bit when above is high, because more capacitance lowers the gain, clears it otherwise, and sets the next lower bit. After the sixth decision the code is the result, busy falls and done rises. A start during a search begins a new search. In simulation an unknown above bit acts as low. On silicon the first synchronising flop resolves it to one level or the other, and either way the search ends on a defined code with a valid parity. A bit stuck low gives code 0 and a bit stuck high gives code 63.

The fuse word has odd parity, so a word of unblown fuses (all zeros) never reads as a valid code.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 20 12 14 54

   * - Register
     - Width
     - Reset
     - Contents
   * - reset_sync
     - 2
     - 0
     - Release of the reset on frame
   * - start_sync, decide_sync
     - 3 each
     - 0
     - Two synchronising stages and the previous value for edge detection
   * - above_sync
     - 2
     - 0
     - Two synchronising stages
   * - sensed, fused
     - 1 each
     - 0
     - Fuse word taken, and found valid
   * - fused_code
     - 6
     - 0
     - Code of a valid fuse word
   * - search_code
     - 6
     - 32
     - Trial code and result of the search
   * - trial_bit
     - 6
     - 0
     - One-hot pointer to the bit under trial
   * - result
     - 6
     - 0
     - Code at the end of the last search
   * - busy, done
     - 1 each
     - 0
     - Search state

Verification
------------

``tools/logic_bench.py`` runs the logic in Icarus around the real-number model of the macro with the model's parameters of every corner, and a reset test that fails on any unknown output (benches trim_logic). ``tools/trim_bench.py`` runs the same source through ngspice's d_cosim in the transistor-level trim bench, where the tester's above bit is formed from the IF samples of the simulated macro. There the logic sits in ``bench/trim_sar_cosim.sv``, which drives each output high and then low in the first 0.3 ns because d_cosim starts its record of the outputs from uncleared memory (``doc/failures``, note on the lost output change). ``tools/flow_bench.py`` takes it through the kit's stock OpenROAD flow (bench trim_flow).

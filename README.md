# MoreBand charge sampler

A SKY130 analog hard macro: the SAW-less receive front end of a multi-band radio. It is a quadrature band-pass FIR charge-sampling downconverter for 0.5 to 1 GHz, tuned only by its clocks, that turns a 1.010 GHz tone with LO at 1 GHz into a 10 MHz complex IF sampled at 250 MS/s. A shunt poly termination matches the 100 ohm differential source, a current-reusing folded-cascode transconductor drives a switch bank that integrates each LO quarter period onto binary-weighted MIM sampling capacitors with the weights +1, -j, -1, +j, and a static-CMOS phase generator makes the windows and the ADC's frame clock from a 2 GHz clock. The capacitor code (code5 to code0) sets the gain. A small standard-cell block, the trim logic, searches for the code once in production from the tester's above/below bit, hands it to the fuses with a parity bit and drives the code from the blown fuses on every later power-up.

```
 rfp,rfn --+-- termination -- vcmi          iref -- bias -- ign, vcmi, vcmo
           |
           +--> transconductor ==outp,outn==> switch_bank ==> ifip,ifin (I)
                (CMFB to vcmo)                   |    |    ==> ifqp,ifqn (Q)
                                     4 x cap_array    phi_ip phi_qn phi_in phi_qp
 code[5:0] --------------------------> (Cs legs)      dump read reset
 clkp,clkn (2 GHz) -----------------------------> phase_generator --> frame (ADC clock)
```

Every block is a hand-written SPICE subcircuit on the kit's devices in `spice/`, and `spice/charge_sampler.spice` instantiates them with the estimated wire loads between them. The transconductor and the switch bank are drawn in Magic from the kit's device generators (`layout/`), and every bench of the macro simulates them extracted. The other blocks stay schematic with estimated wiring. The trim logic is synthesisable SystemVerilog (`rtl/`) taken through the kit's stock OpenROAD flow on sky130_fd_sc_hd (`flow/`), and a real-number SystemVerilog model of the macro (`model/`) takes its parameters from block simulations at each corner.

## Results

Figures of `signoff sim` runs of each bench at the three corners on the circuits and layouts of revision ec29ba0 (transconductor and switch bank extracted, the other blocks schematic), which later revisions left unchanged, and of the model, the trim logic and its flow at the revision that added them. The trim bench and the linearity benches now run the trim logic in the loop through d_cosim. CI reruns every row on each landing with the same netlists and seeds; its verdict is SIGNOFF OPEN, because every failing row is listed in `signoff/pending`. `doc/datasheet.rst` gives the source and bench of each figure.

| Row of the specification | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Main function, image rejection (code 32) | at least 25 dB | 30.7 dB | 30.4 dB | 30.9 dB | met |
| Untrimmed gain, code 32 | at least 20 dB | 22.9 dB | 22.7 dB | 22.7 dB | met |
| Conversion gain, trimmed by the logic at 27 C and 1.8 V, held | 22 to 26 dB | 23.95 dB (code 25) | 24.68 dB (code 20) | 23.30 dB (code 28) | met at these corners, missed at ss, 85 C, 1.7 V (open item) |
| Trim step | at most 0.5 dB | 0.22 dB | 0.22 dB | 0.22 dB | met |
| Out-of-band IIP3 (1.10 and 1.19 GHz), at the held code | at least -12 dBm | -8.8 dBm | -11.6 dBm | -6.8 dBm | met |
| Out-of-band IIP3, stretch at tt | at least -8 dBm | -8.8 dBm | | | missed (stretch, gates nothing) |
| Desense under a -27 dBm blocker, at the held code | at most 1 dB | 0.39 dB | 0.74 dB | 0.22 dB | met |
| In-band IIP3 (model, code 32) | at least -15 dBm | -7.3 dBm | -11.3 dBm | -6.1 dBm | met at code 32 (a trimmed part holds a lower code with more gain), and the model may be 2 to 3 dB optimistic (open item) |
| Noise figure (estimate from .noise, alias folding and kT/C) | at most 12 dB | 10.5 dB | 9.1 dB | 11.8 dB | met |
| Supply power at tt | at most 28 mW | 22.4 mW | | | met |
| Model agreement, model gain minus transistor gain at code 32 | at most 1 dB | 0.11 dB | 0.11 dB | 0.07 dB | met |
| CMFB phase margin, worst of integrating and dumping load | at least 45 deg | 64.0 deg | 60.8 deg | 69.0 deg | met |
| Trim logic testbench around the model (parameters of every corner), failed checks | 0 | 0 | | | met |
| Trim logic reset test in Icarus, unknown outputs | 0 | 0 | | | met |
| Trim logic after the stock flow: setup and hold slack with a 5% derate | at least 0 ns | 0.204 ns (ss_n40C_1v60), 0.110 ns (ff_n40C_1v95) | | | met |
| Trim logic after the stock flow: routing violations | 0 | 0 | | | met |

The held code drifts from its 27 C, 1.8 V trim by +0.01 dB at tt, +0.61 dB at ss_cold and -0.62 dB at ff_hot (bench trim with the logic in the loop). The same main bench from three divider start states, sampled by frame alone, gives 22.86 dB and 30.73 to 30.74 dB at tt each time. The model's own gain at code 32 reads 22.97, 22.81 and 22.79 dB (project row model_gain, at least 20 dB, which the planted unit capacitor fault breaks), and its out-of-band IIP3 at the trimmed codes reads 2.1 to 2.9 dB above the transistors. The trim logic routes to 178 cells in 2,758 um2 of core.

| Project row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Cp/Cs at code 32 | at most 0.1 | 0.097 | 0.088 | 0.104 | missed at ff_hot |
| Power-up settling of the gain | at most 200 ns | 410 ns | 584 ns | 210 ns | missed |
| Termination, input resistance of one side | 47.5 to 52.5 ohm at tt, 45 to 55 ohm at every corner | 49.9 ohm | 55.3 ohm | 44.0 ohm | missed at ss_cold and ff_hot |
| Trim range, codes 0 and 63 about code 32 | at least +3.5 and -3.5 dB | +4.9, -3.8 | +5.4, -3.9 | +4.4, -3.6 | met |
| Model gain at code 32 | at least 20 dB | 22.97 dB | 22.81 dB | 22.79 dB | met |
| vcmi buffer phase margin | at least 45 deg | 92.1 | 95.4 | 91.6 | met |
| Phase generator sequence errors, from .ic and from a supply ramp | 0 | 0 | 0 | 0 | met |

Outside CI (`doc/crossings.rst`, transconductor and switch bank extracted): 30 mismatch samples of main at tt (`make mismatch`) give an untrimmed gain of 21.07 to 23.12 dB (standard deviation 0.39 dB) and an image rejection of 29.47 to 31.56 dB (0.49 dB), all within their rows; CI runs six samples. At the crossings (`make crossings`) every block works, but the slow, hot, low-supply crossing reads 19.8 dB untrimmed with Gm 18.9 mS and the held code misses the 22 dB of the conversion gain row there, Gm is 19.5 mS at ff, 85 C, 1.7 V, Cp/Cs exceeds 0.1 at three crossings, and the termination reads 41.8 and 58.1 ohm at the fast-cold and slow-hot crossings; each case is listed in `signoff/pending`. The out-of-band IIP3 reads -9.6 dBm with -35 dBm tones against -8.8 dBm with -30 dBm tones at tt (`make slope`).

| Quantity | Figure | Run |
|---|---|---|
| Cp of one output, every switch open | 183 fF at tt | bench output_node |
| Cs of one leg at code 32 | 1.88 pF at tt | bench output_node |
| CPU time of one 250 ns main transient | 214 s (transient analysis time reported by ngspice, tt, with seven other runs on the machine) | bench main |
| Wall time of the whole CI run | 2218 s on 8 cores (the macro's configuration 2119 s of it) | `bash .ci/run` on a clean clone of revision a2d8824 |

## Commands

The project needs the sign-off command `signoff`, which is installed on the design machines together with ngspice (and its shared library, with d_cosim and Icarus's ivlng), the SKY130 kit under `$PDK_ROOT`, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD flow under `$FLOW_HOME`, and Python 3. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`. The flow's constraints source `/opt/signoff/sdc.tcl`, the helper that `signoff help timing` names. The datasheet plots need matplotlib (`python3 -m pip install matplotlib`), which nothing in CI imports.

| Command | What it does |
|---|---|
| `make main` | The whole circuit at typical: a 1.010 GHz tone at -30 dBm, code 32. Prints gain, image rejection and power. |
| `bash .ci/run` | What CI runs (`make test`): the layouts, the unit tests of the measurement scripts, then `signoff run` on every configuration in `signoff/` (the macro's on every core, with the drawn transconductor's and the drawn switch bank's on one core each beside it), then the open items. |
| `make logic` | The trim logic's testbench around the model with the parameters of every corner, and its reset test, in Icarus. Prints failures and unknown outputs. |
| `make flow` | The trim logic through the stock OpenROAD flow on sky130hd (in `build/flow`), timed at its slow and fast corners. Prints slack, routing violations and area. |

Outside CI, `make corners` runs the transistor benches one at a time at the three corners, `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (`tests/cases/crossings.toml`), `make mismatch` runs main with 30 mismatch samples and `make slope` runs the out-of-band IIP3 at -35 and -30 dBm. Each writes its log under `build/`, and `doc/crossings.rst` records the results. `make model-params` reruns the model's block simulations at the three corners and rewrites the parameter files in `tests/cases/model_params/` that the trim logic's testbench reads (generated files, committed with their generator), and `make model-curves` writes the model's gain against code and frequency and its out-of-band IIP3 against offset to `build/model/`, which `python3 tools/plot_datasheet.py model build/model doc/plots` plots.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | Ports, operation, power-up, trim and the tester procedure, figures at every corner with their source, curves, layout, the design against the plan and the open items |
| `doc/measurement.rst` | How the IF is sampled by frame and fitted, the trim windows, the power-up settling and the noise estimate |
| `doc/blocks/` | One reference page for each block, the trim logic and the real-number model |
| `doc/crossings.rst` | The crossings, the 30-sample mismatch run and the IIP3 slope |
| `doc/design_review.rst` | The review findings, their fixes and the runs that cover them |
| `doc/failures/` | Each design failure met so far, with its cause and fix |

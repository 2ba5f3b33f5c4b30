# MoreBand charge sampler

A SKY130 analog hard macro: the SAW-less receive front end of a multi-band radio. It is a quadrature band-pass FIR charge-sampling downconverter for 0.5 to 1 GHz, tuned only by its clocks, that turns a 1.010 GHz tone with LO at 1 GHz into a 10 MHz complex IF sampled at 250 MS/s. A shunt poly termination matches the 100 ohm differential source, a folded-cascode transconductor drives a switch bank that integrates each LO quarter period onto binary-weighted MIM sampling capacitors with the weights +1, -j, -1, +j, and a static-CMOS phase generator makes the windows from a 2 GHz clock. The capacitor code (code5 to code0) sets the gain and is trimmed once in production.

```
 rfp,rfn --+-- termination -- vcmi          iref -- bias -- ign, vcmi, vcmo
           |
           +--> transconductor ==outp,outn==> switch_bank ==> ifip,ifin (I)
                (CMFB to vcmo)                   |    |    ==> ifqp,ifqn (Q)
                                     4 x cap_array    phi_ip phi_qn phi_in phi_qp
 code[5:0] --------------------------> (Cs legs)      dump read reset
 clkp,clkn (2 GHz) -----------------------------> phase_generator
```

Every block is a hand-written SPICE subcircuit on the kit's devices in `spice/`, and `spice/charge_sampler.spice` instantiates them with the estimated wire loads between them. Nothing is drawn yet, so every figure below comes from the schematic with estimated wiring.

## Results

Figures of the CI run of revision 530c578 on 2026-12-21 (`bash .ci/run` on a clean clone with an empty HOME, `signoff run` over the schematic with estimated wiring, stock ngspice). Later revisions change only documents. The verdict of that run is SIGNOFF OPEN: every failing row is listed in `signoff/pending`.

| Row of the specification | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Main function, image rejection (code 32) | at least 25 dB | 31.2 dB | 37.4 dB | 31.8 dB | met |
| Main function with mismatch, 6 samples at tt | at least 25 dB | 30.3 to 31.2 dB | | | met |
| Untrimmed gain, code 32 | at least 20 dB | 22.3 dB | 15.6 dB | 20.1 dB | missed at ss_cold |
| Conversion gain, trimmed at 27 C and 1.8 V, held | 22 to 26 dB | 23.9 dB (code 16) | 16.4 dB (code 9) | 21.8 dB (code 11) | missed at ss_cold and ff_hot |
| Trim step | at most 0.5 dB | 0.15 dB | 0.37 dB | 0.11 dB | met |
| Out-of-band IIP3 (1.10 and 1.19 GHz) | at least -12 dBm | -7.9 dBm | -11.5 dBm | -9.5 dBm | met |
| Out-of-band IIP3, stretch at tt | at least -8 dBm | -7.9 dBm | | | met |
| Desense under a -27 dBm blocker at 1.1 GHz | at most 1 dB | 0.24 dB | -0.63 dB | 0.35 dB | met |
| Noise figure (estimate from .noise, alias folding and kT/C) | at most 12 dB | 12.2 dB | 10.6 dB | 13.9 dB | missed at tt and ff_hot |
| Supply power at tt | at most 28 mW | 20.7 mW | | | met |
| CMFB phase margin, worst of integrating and dumping load | at least 45 deg | 110 deg | no crossing | no crossing | missed at ss_cold and ff_hot |
| In-band IIP3 (model) | at least -15 dBm | | | | model not built |
| Model agreement | at most 1 dB | | | | model not built |
| Trim logic bench, reset test, slack, routing | | | | | logic not built |

A negative desense is a gain rise under the blocker. At ss_cold and ff_hot the transconductor's common-mode feedback runs out of range, which is behind the misses there.

| Quantity (schematic, tt) | Figure | Run |
|---|---|---|
| Cp of one output, every switch open | 169 fF | bench output_node |
| Cs of one leg at code 32, with its gates and wiring | 2.05 pF | bench output_node |
| Cp/Cs | 0.082 | bench output_node |
| Gap between adjacent windows | 17.1 to 22.0 ps (8.2 to 23.3 ps over the three corners) | bench phase_timing |
| Trim range about code 32 (codes 0 and 63) | +3.8 and -2.3 dB (ss_cold +0.3 and -1.7, ff_hot +3.1 and -1.7) | bench trim, held transient |
| CPU time of one 250 ns main transient | 382 s (transient analysis time reported by ngspice, with seven other runs on the machine) | bench main, tt, in the CI run above |
| Wall time of the whole CI run | 2039 s (34 minutes); the trim bench, about 34 minutes a corner, is the critical path | the CI run above, on 8 cores |

## Commands

The project needs the sign-off command `signoff`, which is installed on the design machines together with ngspice (and its shared library), the SKY130 kit under `$PDK_ROOT` and Python 3. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make main` | The whole circuit at typical: a 1.010 GHz tone at -30 dBm, code 32. Prints gain, image rejection and power. |
| `bash .ci/run` | What CI runs: the unit tests of the measurement scripts, then `signoff run signoff/charge_sampler.toml` over every bench, corner and mismatch sample, then the open items. |

`make corners` runs the transistor benches one at a time at the three corners, outside CI.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | Ports, operation, figures at every corner, and the first cut against the plan's budgets |
| `doc/measurement.rst` | How the IF is sampled and fitted, and how the noise estimate is made |
| `doc/blocks/` | One reference page for each block that needs one |
| `doc/design_review.rst` | The review findings, their fixes and the runs that cover them |
| `doc/failures/` | Each design failure met so far, with its cause and fix |

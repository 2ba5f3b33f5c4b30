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

RESULTS_PLACEHOLDER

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

Lost output change of the trim logic in d_cosim
===============================================

What failed
-----------

The unit test of the trim logic in the loop (all six decisions below the threshold) read the sixth trial as code 0 instead of code 1 in two runs of ``.ci/run`` on clean clones of one revision and in ``make unit`` there, while the same test passed when run alone. The search still ended on code 0 with the fuse word 1000000, so only the rise of code0 was missing. Each of four environment variables tried, added to a run that passed, made it fail, and a waveform dump added to the test made it pass again.

Cause
-----

Memcheck (valgrind 3.24, the same search in a Python process with ``PYTHONMALLOC=malloc``, where it happened to pass) reported 191 conditional jumps on uninitialised memory in ngspice's d_cosim code model, on heap memory allocated when the model starts. The model's published source shows what that memory is: d_cosim (ngspice-45) keeps a record of each output in event state that it never clears, compares each new output of the co-simulator with it and drops a change that equals it. The state therefore starts with whatever the heap held, which depends on the process layout. code0 first rises at the sixth trial of this search, and a record that read high would drop exactly that rise.

Fix
---

The analog benches now run the logic through ``bench/trim_sar_cosim.sv``, which instantiates ``rtl/trim_sar.sv`` unchanged and drives every output high at 0.1 ns and low at 0.2 ns before it hands them to the logic at 0.3 ns. After two opposite values, each in its own co-simulation step, d_cosim's record of every output equals the output, whatever the heap held. The code pins therefore pulse in the first nanosecond of each transient, and the first measurement window of the trim and linearity benches starts at 71 ns. With the wrapper, ``make unit`` on the clean clone, the runs with those environment variables and a whole ``.ci/run`` on a clean clone pass. The wrapper's port declarations are held to the logic's, and it is held as the only top module, by unit tests. The logic's own testbenches in Icarus do not use d_cosim and run the RTL alone.

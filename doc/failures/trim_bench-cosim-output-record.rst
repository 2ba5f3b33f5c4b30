Lost output change of the trim logic in d_cosim
===============================================

What failed
-----------

The unit test of the trim logic in the loop (all six decisions below the threshold) read the sixth trial as code 0 instead of code 1 in every CI run of one landing and in ``make unit`` on a clean clone, while the same test passed when run alone. The search still ended on code 0 with the fuse word 1000000, so only the rise of code0 was missing. Adding any environment variable to a run that passed made it fail, and any change to the test's own code made it pass again.

Cause
-----

Memcheck (valgrind 3.24, the failing search in a Python process with ``PYTHONMALLOC=malloc``) reported 191 conditional jumps on uninitialised memory in ngspice's d_cosim code model, on the event state that it allocates for its outputs. d_cosim (ngspice-45) compares each new output of the co-simulator with that state and drops a change that equals it, but it never clears the state. The state therefore starts with whatever the heap held, which depends on the process layout. code0 first rises at the sixth trial of this search, and a record that happened to read high dropped that rise.

Fix
---

The analog benches now run the logic through ``bench/trim_sar_cosim.sv``, which instantiates ``rtl/trim_sar.sv`` unchanged and drives every output high at 0.1 ns and low at 0.2 ns before it hands them to the logic at 0.3 ns. After two opposite values, each in its own co-simulation step, d_cosim's record of every output equals the output, whatever the heap held. The code pins therefore pulse in the first nanosecond of each transient, 30 ns ahead of the first measurement window. With the wrapper, ``make unit`` on the clean clone and the runs with an added environment variable pass. The logic's own testbenches in Icarus do not use d_cosim and run the RTL alone.

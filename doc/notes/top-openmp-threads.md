# Converter testbenches on one thread

The converter testbenches (benches/ramp.inc, benches/sine.inc and benches/probe.inc) did not set num_threads, so ngspice ran the kit's BSIM4 devices on its default of two OpenMP threads. A 16-cycle run at tt (`signoff sim signoff/tahfoldadc.toml short_200 --corner tt`, then its run.sp by hand with and without the line) took 100 s of CPU time for 67 s of wall time on two threads, and 71 s of CPU time for 73 s of wall time on one, with the same power figure to five digits. The second thread bought 9% of wall time for 40% more CPU time, and in CI, where every core already runs its own testbench, it only cost core-minutes. Every converter testbench now sets `num_threads=1` in its control block, as the block testbenches did already.

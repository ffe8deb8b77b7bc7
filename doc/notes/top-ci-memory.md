# CI out of memory with every block extracted

## Failure

The first fresh-clone `.ci/run` with every block extracted ran the converter's sign-off with 16 jobs on a machine of 8 cores and 23 GB. A converter testbench with the drawn latch, track_hold and clock_driver holds about 1.6 GB, and the model bench's offset testbench about 1.4 GB, so five ramps and eight offset testbenches at once, with simulations started beside the CI, left about 1 GB free. The kernel's out-of-memory killer stopped the ngspice runs of ramp_200 at ss_cold and sine_200 at tt, which sign-off would have reported as crashed runs. That CI run was stopped.

## Fix

make signoff gives the converter no more than one job for each 2 GB of memory available when it starts (MemAvailable in /proc/meminfo), so the same machine ran 11 jobs where it had run 16. The cap of two jobs a core that it kept then was lowered to one a core later (below). Core-minutes do not change with the job count, and wall time grows where memory and not cores sets the count. No simulation is started beside a CI run.

## Time-out with two jobs a core

The fresh-clone CI run of commit 307294c gave the converter 11 jobs on 8 cores, beside the drawn blocks' runs and pytest. Every converter ramp then ran at about 63% of a core and took 52 to 60 min, and the 50 MS/s ramp at ss_cold passed the bench's 60 minute time-out, so its rows had no figure at ss_cold. The crossing row now runs 20 extracted samples at three corners in both configurations, which added load beside the ramps. make signoff now caps the converter's jobs at one a core as well as at one for each 2 GB available. In the fresh-clone CI run of commit a3c816c the converter ran 8 jobs on 8 cores, every ramp ended within its time-out, and it ended SIGNOFF PASS in a CI run of 80.8 min.

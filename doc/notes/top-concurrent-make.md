# Make targets started together

## Failure

make nyquist, make probe, make speed and make blocks were started at once in one clone. Each depends on all, so four copies of make layout ran together. They share build/layout/units_BLOCK, where each script first deletes the generated units and then has Magic write them again, so one copy read a unit that another had just deleted: "OSError: Error reading input file" in folding_core.py and "Magic drew no unit" in track_hold.py. Three of the four targets stopped before their first simulation.

## Fix

Run one make target at a time in a clone, or build once with `make all` and start the simulations with `signoff sim` (the commands of the targets) or with `make -o all TARGET`, which leaves the layouts as they are. The README says so under its make targets.

# Routing violation count not read

## 1 Failure

The second whole run, `SIGNOFF_DIR=build/flow_dev/try2 flow/run_encoder.sh`, finished the flow and then stopped with `run_encoder: no violation count in .../5_2_route.log`, so it printed no figures.

## 2 Cause

The detailed router ends its count with a period (`[INFO DRT-0199]   Number of violations = 0.`), and the script took the last field, "0.", as the count, which failed its integer test.

## 3 Fix

The script strips the period before the test. It also counts the entries of 5_route_drc.rpt and stops when the two counts differ. The report is empty for a clean route, as in try2 and try3.

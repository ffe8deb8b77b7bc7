# Folding core layout: replica row gate stubs on the pairs' stubs

## 1 Failure

The first drawing of the regular folder with the over-range pair failed both checks of `signoff run signoff/folding_core.toml --only drc,lvs -v -j 3`. LVS of folding_core reported the ports t36 and t52, t40 and t56, and t44 and t60 shorted, which are ref2 and ref3 of folders 1 to 3. DRC reported six via2.1a_b errors (via2 longer than 0.2 um), two in each of those folders.

## 2 Cause

The input pairs and the replica row both take their gates to the gates channel between them, the pairs from below and the replicas from above. The pairs sit on a pitch of 3.175 um and the replica row on 3.10 um, so their gate stubs drift past each other along the row. With the lower replica removed, the shorter replica row was centred on the folder, and two of its stubs fell next to stubs of the pairs:

| Offset from the folder's centre | Replica stub | Pair stub | Result |
|---|---|---|---|
| +10.85 / +10.825 um | xbhn to ref2 | xm3r to ref3 | metal2 overlap, ref2 shorted to ref3 |
| +17.05 / +17.175 um | xbhn to ref2 | pair finger to ref2 | via2 cuts merged on the ref2 track |

The wider row before the change happened to keep every stub clear.

## 3 Fix

layout/folder.py now places the replica row 1.45 um left of the folder's centre (SHIFTS). Every metal2 stub of the regular folder was recorded for row offsets from -1.8 to +1.6 um, and offsets from -1.25 to -1.7 um keep each stub at least 0.45 um from any stub of another row, so the middle of that window was taken. DRC then passes with no violation and LVS of folding_core matches with 224 devices and 58 ports.

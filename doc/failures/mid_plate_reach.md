# Outer mid lines missed M2's drain plate

Going from a 4 x 4 to a 2 x 8 array made the array 35 um wide, wider than M2's row (31 um). LVS then found the drain of one aux unit on a net of its own, and DRC found V2.c1 errors at the array's outer mid lines.

- Cause: the Metal2 plate on M2's drains was only as wide as M2's drain strips, so the outermost mid lines of the array landed on its edge or beside it.
- Fix: the plate is widened to cover every mid line of the array as well as M2's drains. The script sizes it from both, so a wider array can no longer outgrow it.

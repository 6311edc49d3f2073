# Operating-point table split by a solver note

In the landing CI run on commit 356eee1 the planted aux-gate fault was again not caught by `modelfit`. Four corners ran, but at ss_hot_bcs the bench stopped with `model_dc line does not parse: model_dc Note: Starting dynamic gmin stepping`. The faulted circuit needs gmin stepping to find its operating point at that corner, and ngspice prints that note on stderr. The bench sent stdout and stderr to one log, and stdout reaches the file in blocks, so the note landed in the middle of the table line for one code. Signoff counts a run with no value as no catch, so the faults check failed.

- Cause: the operating-point table was read from the merged log of the run.
- Fix: `benches/model_dc.sp` appends each code's line to `model_dc.txt` with `echo ... >>`, and the bench reads only that file. A missing, short, garbled or repeated line still fails the bench. Tests feed it a short table, a line broken by the same note, and a whole table.
- Checked: the faulted `modelfit` at all five corners on a patched clean clone with this change (`signoff sim signoff/lna.toml modelfit --corner CORNER`, one clone a corner), recorded in `runs/model_fault.txt`.

# Characterisation speed

`make bench` (`python -m agwire.char.bench --workers 2`) rewrites this file
from one run: the six cells at tt_085C_1v60 characterised once per variant
(*before*, *after*, *batch*, *shared*), each in a process of its own, one
after another, and one chunk run four times in one ngspice process.  It has
not yet been run with this code.  Until it is, this file holds the last
recorded runs, each with the command that made it and the commit whose
reports/perf.md recorded it.  The current code does other work (the input
pins' power points came after the first table) and runs its variants one
after another on the same cores, so its figures will differ.

Ratio = workers x wall / the summed ngspice analysis time (ngspice's own
`rusage all` at the end of every process): 1 would be both cores analysing
all the time.  Memory: the largest ngspice process's peak RSS and the
Python process's.  Goals: ratio at most 1.3, at most 300 MB per worker.

## Chunk order and extraction cache (recorded at e186e3a)

| command | wall (s) | analysis (s) | ratio | points/s | largest ngspice (MB) | Python (MB) |
|---|---|---|---|---|---|---|
| `python -m agwire.char.bench --workers 2 --order given --cold` | 549.5 | 795.9 | 1.38 | 2.22 | 167 | 106 |
| `python -m agwire.char.bench --workers 2` | 500.3 | 797.9 | 1.25 | 2.44 | 167 | 103 |

The first row runs the chunks in the order they were made and every cell's
Magic extraction afresh; the second the costliest chunks first and the
extractions from the cache (`AGWIRE_CACHE`).  The two ran at the same time
on separate pairs of cores of an 8-core machine (taskset).

## How chunks reach ngspice (recorded at 2f6e131)

`python -m agwire.char.bench --workers 2 --runner R` at that commit, the same
work for each (1308 points), each run on its own pair of cores, the runs of
one set at the same time:

| set | runner R | model loads | wall (s) | analysis (s) | ratio | points/s | largest worker (MB) |
|---|---|---|---|---|---|---|---|
| A | chunk | 24 | 646.4 | 1019.5 | 1.27 | 2.02 | 168 |
| A | batch | 6 | 881.5 | 1089.5 | 1.62 | 1.48 | 168 |
| A | shared | 11 | 854.8 | 1098.5 | 1.56 | 1.53 | 194 |
| B | chunk | 24 | 690.8 | 1089.8 | 1.27 | 1.89 | 168 |
| B | shared | 11 | 930.9 | 1153.3 | 1.61 | 1.41 | 194 |

**chunk** is one `ngspice -b` per chunk of at most 64 points, the costliest
first; **batch** one `ngspice -b` per cell and corner running all its
chunks one after another; **shared** libngspice in one worker process per
pool thread (`agwire/char/ngshared.py`).  Every runner resets the circuit
between chunks (tests/test_speed.py: the same numbers bit for bit).
`tables.RUNNER` keeps chunk, the fastest in both sets.  In set B, shared's
analysis took 6 % longer than chunk's, and its time outside analysis
(workers x wall - analysis) was 709 core-seconds against chunk's 291.

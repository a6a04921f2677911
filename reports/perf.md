# Characterisation speed

`make bench` (`python -m agwire.char.bench`): the six cells at tt_085C_1v60,
driver-waveform edges (the waveform made first, as `make lib` does), on 2
workers.  Ratio = workers x wall / the summed ngspice analysis time (ngspice's
own `rusage all` at the end of every process): 1 would be both cores
analysing all the time.  Memory: the largest ngspice process's peak RSS and
this Python process's.  Goals (issue 10): ratio at most 1.3, at most 300 MB
per worker.

| workers | corner | input | chunk order | extraction cache | wall (s) | analysis (s) | ratio | points/s | largest ngspice (MB) | Python (MB) |
|---|---|---|---|---|---|---|---|---|---|---|
| 2 | tt_085C_1v60 | driver | given | cold | 549.5 | 795.9 | 1.38 | 2.22 | 167 | 106 |
| 2 | tt_085C_1v60 | driver | longest | warm | 500.3 | 797.9 | 1.25 | 2.44 | 167 | 103 |

*Before* (first row): the chunks in the order they were made and every
cell's Magic extraction run afresh, as before issue 10.  *After*: the
costliest chunks first (a chunk's points times its netlist's element count:
isobufsrc_8's RC netlist costs about ten times a C-only cell per time point,
and its chunks no longer run alone at the end), and the extractions read from
the cache (`AGWIRE_CACHE`, keyed by the hash of the kit's layout, its Magic
set-up, the decks and the sa/sb code).  Both goals are met: ratio 1.25, and
per worker one ngspice of at most 167 MB beside a share of the 103 MB parent.

The two rows ran at the same time on separate pairs of cores of an 8-core
machine (taskset), so they shared its memory bandwidth alike.  What remains
above 1 is loading the models in each process (a chunk holds at most 64
points of one arc) and the last chunks' tail.  Running the points of several
arcs in one process, or libngspice kept loaded per worker, is not built: the
goal is met without it (issue 10 stays open for it).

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
points) and the last chunks' tail.

## One ngspice per worker for many arcs: batch and libngspice

Every arc of a cell at a corner now runs in one circuit (every input a PWL
source set per point), so one ngspice can serve all of a cell's arcs, and
the circuit is `reset` between chunks, so a chunk's numbers do not depend on
what ran before it in its process (tests/test_speed.py: bit for bit on every
runner and chunk size).  Three ways to give the chunks to ngspice
(`tables.RUNNER`, `--runner`):

- **chunk**: one `ngspice -b` per chunk of at most 64 points (a chunk may
  span a cell's arcs), the costliest first;
- **batch**: one `ngspice -b` per cell and corner, running all its arcs'
  chunks one after another (many arcs' points in one batch process);
- **shared**: libngspice loaded through ctypes in one worker process per
  pool thread (`agwire/char/ngshared.py`), holding one circuit and taking the
  next chunk as it frees (one of its own circuit first): the models load
  about once per cell and worker (11 loads against 24).

The same work for each (the six cells at tt_085C_1v60, driver edges, 1308
points: the grids and, as of issue 17, the input pins' power points), each
run on its own pair of cores, the runs of one set at the same time:

| set | runner | model loads | wall (s) | analysis (s) | ratio | points/s | largest worker (MB) |
|---|---|---|---|---|---|---|---|
| A | chunk | 24 | 646.4 | 1019.5 | 1.27 | 2.02 | 168 |
| A | batch | 6 | 881.5 | 1089.5 | 1.62 | 1.48 | 168 |
| A | shared | 11 | 854.8 | 1098.5 | 1.56 | 1.53 | 194 |
| B | chunk | 24 | 690.8 | 1089.8 | 1.27 | 1.89 | 168 |
| B | shared | 11 | 930.9 | 1153.3 | 1.61 | 1.41 | 194 |

**Kept: chunk**, the fastest by 24-35 % of wall time.  *batch* loses on its
tail: isobufsrc_8's RC netlist is one process of 5 chunks that runs alone at
the end.  *shared* saves the loads (13 x ~5 s) but loses more than that: its
analysis is 6 % slower, and its time outside ngspice's analysis is 709
core-seconds against chunk's 291.  One cause seen: ngspice slows as one
process runs on; the same 40-point chunk of clkinvkapwr_2 run four times in
one `ngspice -b`, reset between, took 2.58, 2.60, 3.12 and 3.37 s of
analysis, and a libngspice worker keeps one process for a whole run, where a
chunk's process ends after at most 64 points.  The goals stay met with
chunk: ratio 1.27 (at most 1.3), 168 MB per ngspice (at most 300 MB).  Set A
ran beside other work on the machine's other cores; set B beside one other
characterisation, which is why the same runner differs between sets.
`make bench` measures chunk; `python -m agwire.char.bench --runner shared`
(or `batch`) measures the others.

# Liberty round-trip

Each sky130_fd_sc_hd corner file of the kit under `$PDK_ROOT` was parsed, written and parsed again, and the two trees were compared node by node in source order. liberty-parser 0.0.29 read the same files, and its tree was compared with the parse here group by group: group names and arguments, attribute names and values in order, `define` statements, and every index and table value as a number.

Made by `quill-derate lib roundtrip --kit-corners --workers 8 --report reports/liberty-roundtrip.md` on 2026-12-20, with 8 worker processes and each file in a process of its own. The batch took 47 s. The kit ships 18 corner files (16 NLDM files and 2 ccsnoise files).

## Corners

| Corner | MB | Cells | Pins | Tables | Table values | Dropped | Round-trip | Parse (s) | Write (s) | Peak (MB) | Peer parse (s) | Peer peak (MB) | Peer differences |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | 12.8 | 428 | 1924 | 11101 | 409388 | 1 | equal | 1.63 | 0.28 | 164 | 5.11 | 137 | 0 |
| ff_100C_1v95 | 12.8 | 428 | 1924 | 11101 | 409388 | 1 | equal | 1.84 | 0.29 | 164 | 5.01 | 137 | 0 |
| ff_n40C_1v56 | 12.8 | 428 | 1924 | 11101 | 409388 | 1 | equal | 1.77 | 0.29 | 164 | 4.90 | 137 | 0 |
| ff_n40C_1v65 | 12.8 | 428 | 1924 | 11101 | 409388 | 1 | equal | 1.66 | 0.29 | 164 | 4.99 | 137 | 0 |
| ff_n40C_1v76 | 12.8 | 428 | 1924 | 11101 | 409388 | 1 | equal | 1.98 | 0.29 | 164 | 4.99 | 137 | 0 |
| ff_n40C_1v95 | 12.9 | 428 | 1924 | 11101 | 409424 | 1 | equal | 1.73 | 0.30 | 165 | 6.72 | 137 | 0 |
| ff_n40C_1v95_ccsnoise | 71.3 | 428 | 1924 | 64057 | 2789284 | 1 | equal | 10.03 | 1.76 | 710 | 25.48 | 384 | 0 |
| ss_100C_1v40 | 12.8 | 428 | 1924 | 11101 | 409388 | 1 | equal | 1.67 | 0.29 | 164 | 4.95 | 136 | 0 |
| ss_100C_1v60 | 12.8 | 428 | 1924 | 11101 | 409388 | 1 | equal | 1.82 | 0.29 | 164 | 5.05 | 137 | 0 |
| ss_n40C_1v28 | 12.8 | 428 | 1924 | 11101 | 409388 | 1 | equal | 1.82 | 0.31 | 164 | 4.94 | 137 | 0 |
| ss_n40C_1v35 | 12.8 | 428 | 1924 | 11101 | 409388 | 1 | equal | 1.71 | 0.29 | 164 | 5.11 | 137 | 0 |
| ss_n40C_1v40 | 12.8 | 428 | 1924 | 11101 | 409388 | 1 | equal | 1.70 | 0.30 | 164 | 4.96 | 137 | 0 |
| ss_n40C_1v44 | 12.8 | 428 | 1924 | 11101 | 409388 | 1 | equal | 1.70 | 0.29 | 164 | 5.09 | 137 | 0 |
| ss_n40C_1v60 | 12.9 | 428 | 1924 | 11101 | 409400 | 1 | equal | 1.87 | 0.31 | 165 | 5.12 | 137 | 0 |
| ss_n40C_1v60_ccsnoise | 67.9 | 428 | 1924 | 61074 | 2656469 | 1 | equal | 9.59 | 1.69 | 679 | 25.23 | 370 | 0 |
| ss_n40C_1v76 | 12.8 | 428 | 1924 | 11101 | 409406 | 1 | equal | 1.77 | 0.31 | 164 | 5.13 | 137 | 0 |
| tt_025C_1v80 | 12.8 | 428 | 1924 | 11101 | 409388 | 1 | equal | 1.73 | 0.31 | 164 | 5.00 | 137 | 0 |
| tt_100C_1v80 | 12.8 | 428 | 1924 | 11101 | 409388 | 1 | equal | 1.87 | 0.30 | 164 | 5.02 | 137 | 0 |

Peak is the largest resident size of the file's own process. A peer difference is a group, attribute, `define` list or table value that is not the same in both trees.

## Dropped constructs

The tree holds no comments, so they are dropped, counted and listed by line.

- ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95, ff_n40C_1v95_ccsnoise, ss_n40C_1v76, tt_025C_1v80, tt_100C_1v80: 1 (line 38 `/* Wire load tables */`)
- ss_100C_1v40, ss_100C_1v60, ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40, ss_n40C_1v44, ss_n40C_1v60, ss_n40C_1v60_ccsnoise: 1 (line 40 `/* Wire load tables */`)

## Parse speed

The tt file (tt_025C_1v80) was parsed 5 times by each parser, alternately in one process after the batch, from text already in memory.

| Parser | Minimum (s) | Median (s) |
|---|---|---|
| quill-derate | 1.61 | 1.69 |
| liberty-parser 0.0.29 | 4.85 | 5.01 |

liberty-parser takes 3.0 times as long by the medians and 3.0 times by the minimums.

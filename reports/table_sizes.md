# Table sizes of xor2_1 and mux2_1 S at tt

These are the printed figures of `benches/table_sizes.py`, run under GNU time in its verbose mode (`/usr/bin/time -v python3 benches/table_sizes.py --lib LIB --cell CELL --pin PIN`) on the working tree of commit d132b82, on a machine shared with other jobs, so wall times are long. The script characterises every distinct element of the pin's arc-states as the build does, one ngspice process each. Each table gets one refinement pass: a mid-point sweep per axis, then planes on the failing axes within the point limit (8,000 for 2D, 60,000 for 3D).

## Per pin

| lib | cell | pin | elements | start points | final points | core-seconds of ngspice | core-seconds of the process (time -v) | wall (time -v) | peak memory (time -v) |
|---|---|---|---|---|---|---|---|---|---|
| hd | xor2_1 | A | 12 | 93327 | 93707 | 14.2 | 17.0 | 0:21.54 | 141 MiB |
| hd | xor2_1 | B | 10 | 81775 | 82231 | 13.8 | 16.7 | 0:21.43 | 141 MiB |
| hd | mux2_1 | S | 16 | 92416 | 93176 | 10.3 | 12.5 | 0:17.65 | 121 MiB |
| hdll | xor2_1 | A | 12 | 93327 | 93783 | 13.0 | 15.8 | 0:21.40 | 142 MiB |
| hdll | xor2_1 | B | 10 | 81775 | 82231 | 13.2 | 16.0 | 0:20.45 | 142 MiB |
| hdll | mux2_1 | S | 16 | 92416 | 93176 | 10.3 | 12.5 | 0:18.84 | 122 MiB |

## The 3D element

The NOR-gated pfet of xor2_1 is the one 3D element of the six cells. Its arc-states share it, so it is characterised once a cell.

| lib | pin | arc-state | element | start points | final points | planes added | core-seconds | wall s | peak memory of its ngspice |
|---|---|---|---|---|---|---|---|---|---|
| hd | A | A_B0 | up1 | 29791 | 29791 | 0/0/0 | 5.9 | 8.7 | 121 MiB |
| hd | B | B_A0 | up1 | 29791 | 29791 | 0/0/0 | 5.6 | 8.6 | 121 MiB |
| hdll | A | A_B0 | up1 | 29791 | 29791 | 0/0/0 | 6.0 | 9.8 | 122 MiB |
| hdll | B | B_A0 | up1 | 29791 | 29791 | 0/0/0 | 5.8 | 8.1 | 122 MiB |

mux2_1 S has no 3D element: with its stack nodes kept, every transistor of the complex gate is a 2D element (design notes, From netlist to model elements). The 3D line of the budget is therefore taken from xor2_1: one refinement pass of 29,791 points, about 6 core-seconds and 9 s, and 121 MiB for its ngspice process, per library at tt.

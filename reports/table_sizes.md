# Table sizes of xor2_1 and mux2_1 S at tt

These are the printed figures of `benches/table_sizes.py`, run under GNU time in its verbose mode (`/usr/bin/time -v python3 benches/table_sizes.py --lib LIB --cell CELL --pin PIN`) on the working tree of the change after commit cf5c192 that brought the 0.8 V table margin and the gate-axis rule of the table check, three runs at a time on a machine shared with other jobs. The script characterises every distinct element of the pin's arc-states as the build does, one ngspice process each. Each table gets one refinement pass: a mid-point sweep per axis, then planes on the failing axes within the point limit (12,000 for 2D, 60,000 for 3D).

## Per pin

| lib | cell | pin | elements | start points | final points | core-seconds of ngspice | core-seconds of the process (time -v) | wall (time -v) | peak memory (time -v) |
|---|---|---|---|---|---|---|---|---|---|
| hd | xor2_1 | A | 12 | 124231 | 141194 | 21.9 | 26.0 | 0:26.43 | 151 MiB |
| hd | xor2_1 | B | 10 | 109439 | 127005 | 23.6 | 27.5 | 0:28.08 | 151 MiB |
| hd | mux2_1 | S | 16 | 118336 | 136960 | 16.0 | 18.6 | 0:19.18 | 121 MiB |
| hdll | xor2_1 | A | 12 | 124231 | 141260 | 18.8 | 22.2 | 0:22.65 | 152 MiB |
| hdll | xor2_1 | B | 10 | 109439 | 127006 | 18.8 | 22.4 | 0:22.78 | 151 MiB |
| hdll | mux2_1 | S | 16 | 118336 | 136937 | 14.0 | 16.5 | 0:16.85 | 122 MiB |

## The 3D element

The NOR-gated pfet of xor2_1 is the one 3D element of the six cells. Its arc-states share it, so it is characterised once a cell.

| lib | pin | arc-state | element | start points | final points | planes added | core-seconds | wall s | peak memory of its ngspice |
|---|---|---|---|---|---|---|---|---|---|
| hd | A | A_B0 | up1 | 42875 | 47915 | 0/2/2 | 10.5 | 12.5 | 139 MiB |
| hd | B | B_A0 | up1 | 42875 | 47915 | 0/2/2 | 10.4 | 12.2 | 140 MiB |
| hdll | A | A_B0 | up1 | 42875 | 47915 | 0/2/2 | 9.3 | 10.8 | 139 MiB |
| hdll | B | B_A0 | up1 | 42875 | 47915 | 0/2/2 | 8.9 | 10.4 | 139 MiB |

mux2_1 S has no 3D element: with its stack nodes kept, every transistor of the complex gate is a 2D element (design notes, From netlist to model elements). The 3D line of the budget is therefore taken from xor2_1: one refinement pass from 42,875 to 47,915 points (two planes on each channel axis), about 9 to 11 core-seconds and 10 to 13 s, and 140 MiB for its ngspice process, per library at tt. Before the wider margin the same element held 29,791 points and took about 6 core-seconds.

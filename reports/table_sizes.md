# Table sizes of xor2_1 and mux2_1 S at tt

These are the printed figures of `benches/table_sizes.py`, run under GNU time in its verbose mode (`/usr/bin/time -v python3 benches/table_sizes.py --lib LIB --cell CELL --pin PIN`) on commit a0d7eae (0.8 V table margin, gate-axis rule of the table check, the third keep rule for dead-end stack nodes, the weighted charge fit), three runs at a time on cores that a CI run left free. The script characterises every distinct element of the pin's arc-states as the build does, one ngspice process each. Each table gets one refinement pass: a mid-point sweep per axis, then planes on the failing axes within the point limit (12,000 for 2D, 60,000 for 3D).

## Per pin

| lib | cell | pin | elements | start points | final points | core-seconds of ngspice | core-seconds of the process (time -v) | wall (time -v) | peak memory (time -v) |
|---|---|---|---|---|---|---|---|---|---|
| hd | xor2_1 | A | 12 | 124231 | 141194 | 28.2 | 46.2 | 0:46.65 | 151 MiB |
| hd | xor2_1 | B | 12 | 180569 | 204788 | 49.0 | 91.8 | 1:32.54 | 152 MiB |
| hd | mux2_1 | S | 16 | 118336 | 136960 | 19.0 | 26.2 | 0:26.72 | 121 MiB |
| hdll | xor2_1 | A | 12 | 124231 | 141260 | 26.6 | 43.2 | 0:43.73 | 152 MiB |
| hdll | xor2_1 | B | 12 | 180569 | 204878 | 46.8 | 87.9 | 1:28.35 | 152 MiB |
| hdll | mux2_1 | S | 16 | 118336 | 136937 | 18.1 | 25.1 | 0:25.62 | 122 MiB |

## The 3D elements

The NOR-gated pfet of xor2_1 is a 3D element in every arc-state. Arc B adds one more in each side state, the B transistor beside a dead-end stack node (the B nfet of the output stage with A low, the B pfet of the NOR stage with A high). Arc-states that share an element characterise it once a cell.

| lib | pin | arc-state | element | start points | final points | planes added | core-seconds | wall s | peak memory of its ngspice |
|---|---|---|---|---|---|---|---|---|---|
| hd | A | A_B0 | up1 | 42875 | 47915 | 0/2/2 | 14.7 | 27.2 | 139 MiB |
| hd | B | B_A0 | dn1 | 42875 | 45360 | 0/1/1 | 12.7 | 25.7 | 140 MiB |
| hd | B | B_A0 | up1 | 42875 | 47915 | 0/2/2 | 13.4 | 25.9 | 153 MiB |
| hd | B | B_A1 | up2 | 42875 | 47915 | 0/2/2 | 12.7 | 25.9 | 153 MiB |
| hdll | A | A_B0 | up1 | 42875 | 47915 | 0/2/2 | 13.5 | 24.9 | 139 MiB |
| hdll | B | B_A0 | dn1 | 42875 | 45360 | 0/1/1 | 11.1 | 22.4 | 138 MiB |
| hdll | B | B_A0 | up1 | 42875 | 47915 | 0/2/2 | 12.6 | 25.6 | 151 MiB |
| hdll | B | B_A1 | up3 | 42875 | 47915 | 0/2/2 | 13.6 | 26.5 | 153 MiB |

mux2_1 S has no 3D element: with its stack nodes kept, every transistor of the complex gate is a 2D element (design notes, From netlist to model elements). The 3D line of the budget is therefore taken from xor2_1: one refinement pass of a 3D element ends at 45,360 to 47,915 points and costs about 11 to 15 core-seconds of ngspice and 140 to 153 MiB for its ngspice process, and the weighted charge fit adds several core-seconds of Python per 3D element (the gap between the two core-second columns above). xor2_1 pin B, with three of them, takes about 88 to 92 core-seconds of process time per library at tt. Before the wider margin the NOR-gated pfet held 29,791 points and took about 6 core-seconds.

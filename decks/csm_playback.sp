* hisens CSM playback of $cell $arc, input $edge
.temp $temp
* A node that both its transistors leave floating has no conductance in the
* tables, and ngspice stopped on one with a timestep too small; 1 Tohm to
* ground on every node draws at most 2.4 pA.
.option rshunt=1e12
vpwr vpwr 0 $vdd

* table models
$models

* one CSM copy; each run alters its input edge and load
$circuit

* breakpoints that bound the step across the output edge
vbrk brk 0 pulse(0 0 1 1 1 1 4 1)
rbrk brk 0 1k

.ic $initial
.control
$runs
quit
.endc
.end

* hisens transistor reference of $cell
$header
$subckt
vpwr vpwr 0 $vdd

* one cell copy; each run alters its input sources and load
$circuit

* breakpoints that bound the step across the output edge
vbrk brk 0 pulse(0 0 1 1 1 1 4 1)
rbrk brk 0 1k

.control
$runs
quit
.endc
.end

* hisens DC characterisation of $cell element $element at corner $corner
$header
vpwr vpwr 0 $vdd

$netlist

.control
$commands
quit
.endc
.end

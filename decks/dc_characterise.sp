* hisens DC characterisation of $cell at corner $corner
$header
vpwr vpwr 0 $vdd

* model elements, each forced by its own sources
$elements

.control
$sweeps
quit
.endc
.end

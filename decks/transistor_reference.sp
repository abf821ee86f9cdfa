* hisens transistor reference of $cell $arc, input $edge
$header
$subckt
vpwr vpwr 0 $vdd

* one cell copy per point
$copies

.control
$tran
wrdata $data $probes
quit
.endc
.end

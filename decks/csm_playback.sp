* hisens CSM playback of $cell $arc, input $edge
.temp $temp
vpwr vpwr 0 $vdd

* table models
$models

* one CSM copy per point
$copies

.ic $initial
.control
$tran
wrdata $data $probes
quit
.endc
.end

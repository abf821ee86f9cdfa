* hisens truth table of $cell at corner $corner
$header
$subckt
xdut $ports $cell
$sources

.control
set appendwrite
$levels
let k = 0
repeat $count
$alters
  op
  wrdata $data $probes
  let k = k + 1
end
.endc
.end

* two integrating halves with a pole at 1 MHz, closed through the sense probes
ga xa 0 sensea 0 1m
cxa xa 0 1n
eba ya 0 xa 0 1
rpa ya outa 1k
cpa outa 0 159.15p
gb xb 0 senseb 0 1m
cxb xb 0 1n
ebb yb 0 xb 0 1
rpb yb outb 1k
cpb outb 0 159.15p
rdca xa 0 1g
rdcb xb 0 1g
vsensea sensea outa dc 0 ac 0
vsenseb senseb outb dc 0 ac 0
isensea 0 sensea dc 0 ac 0
isenseb 0 senseb dc 0 ac 0
.include benches/sense_tian.ctl
.control
echo "pm_sense = $pm_sense"
.endc
.end

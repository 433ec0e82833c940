* PHOTODIODE AND LOADS
cpda ina 0 2p
cpdb inb 0 2p
rla outa vret 250
rlb outb vret 250
cla outa vret 100f
clb outb vret 100f
vret vret 0 0
vmon_sense imon imon_load 0
rmon imon_load 0 10k

* OFFSET-LOOP STATE
* The integrator's gain leaves the DC solution without a start, so every
* operating point starts near it. The 300 Gohm shunts keep the nodes that
* source stepping switches off from going singular, and carry 4 pA at most.
* Dynamic gmin stepping takes steps of 3 rather than 10, which the
* extracted tia needs at ss_cold.
.option rshunt=3e11 gminfactor=3
.nodeset v(xdut.xocl.ia)=0.45 v(xdut.xocl.ib)=0.45 v(xdut.xocl.pa)=0.45 v(xdut.xocl.pb)=0.45
+ v(xdut.xocl.ga)=0.3 v(xdut.xocl.gb)=0.3 v(xdut.xocl.gta)=0.3 v(xdut.xocl.gtb)=0.3

.control
* TRANSIENT OPERATING POINT
* Where Newton and both steppings still fail (a few mismatch samples), the
* transient operating point runs 1 ms instead of ngspice's 10 us, which settles
* the offset loop from any start. Its log still reads as the fallback.
optran 1 1 1 1u 1m 0

* VRET
* vret takes the output common mode of an operating point at full supply with
* the loads lifted, before the deck's own analyses.
alter rla 1e12
alter rlb 1e12
op
let vret_v = (v(outa) + v(outb)) / 2
alter vret dc = vret_v
alter rla 250
alter rlb 250
echo "vret_v = $&vret_v"
.endc

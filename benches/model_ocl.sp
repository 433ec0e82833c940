* tia_ocl with its bias: sense, integrator and trim, the integrator nodes held
.include block.inc

vbias vdd_bias 0 {vdd}
vblock vdd_block 0 {vdd}
xblock vdd_bias vdd_block outa outb ina inb ia ib vdd_block imon block_ocl
vimon imon 0 0

* OPERATING POINT
* The trim sweep starts with ia at 0 V, where the DC solution fails at ss_cold and falls back to a
* transient one unless the switched-off nodes of source stepping have 1 Tohm shunts. They carry
* 1 pA at most.
.option rshunt=1e12

* SENSE DRIVE
vouta outa 0 dc {vout_dc} ac 1
voutb outb 0 dc {vout_dc} ac 1 180

* INPUT LEVELS
vina ina 0 dc {vin_dc} ac 0
vinb inb 0 dc {vin_dc} ac 0 180

* INTEGRATOR NODES
* Left free through 1 Tohm for the idle level, then held at it.
ria ia ia_drive 1e12
rib ib ib_drive 1e12
via ia_drive 0 dc 0 ac 0
vib ib_drive 0 dc 0 ac 0 180

.control
* IDLE LEVEL
* Every node's level is printed, for the .nodeset of the closed loop in model/bench.py.
op
print all
let vi_idle_v = (v(ia) + v(ib)) / 2
let itrim_idle_ua = -1e6 * (i(vina) + i(vinb)) / 2
let idd_block_ma = -1e3 * i(vblock)
echo "vi_idle_v = $&vi_idle_v"
echo "itrim_idle_ua = $&itrim_idle_ua"
echo "idd_block_ma = $&idd_block_ma"
let vin_level = v(ina)
let vin_raised = vin_level + 10m
alter via dc = vi_idle_v
alter vib dc = vi_idle_v
alter ria 1e-3
alter rib 1e-3

* SENSE DRIVE
* The trim current follows the pair's current through the zero resistor, since ia is held.
ac dec 20 100 100meg
let sense_a = i(via)
let sense_b = i(vib)
let trim_a = -i(vina)
wrdata ocl_from_out.txt sense_a sense_b trim_a

* INTEGRATOR DRIVE, DIFFERENTIAL
alter @vouta[acmag] = 0
alter @voutb[acmag] = 0
alter @via[acmag] = 1
alter @vib[acmag] = 1
ac dec 20 100 100meg
let node_a = -i(via)
let trim_a = -i(vina)
wrdata ocl_from_i.txt node_a trim_a

* INTEGRATOR DRIVE, COMMON
alter @vib[acphase] = 0
ac dec 20 100 100meg
let node_a = -i(via)
let trim_a = -i(vina)
wrdata ocl_from_cm.txt node_a trim_a

* INPUT DRIVE
alter @via[acmag] = 0
alter @vib[acmag] = 0
alter @vina[acmag] = 1
alter @vinb[acmag] = 1
ac dec 20 1meg 10g
let input_a = -i(vina)
let input_b = i(vinb)
wrdata ocl_from_in.txt input_a input_b

* TRIM SWEEP
* ia alone rises, ib stays at the idle level. The second sweep raises ina
* by 10 mV for the trim's output conductance.
dc via 0 1 1m
let trim = -i(vina)
set sweep = $curplot
alter vina dc = op1.vin_raised
dc via 0 1 1m
let trim_raised = -i(vina)
let trim = {$sweep}.trim
wrdata ocl_trim.txt trim trim_raised
alter vina dc = op1.vin_level

* TRIM AT 250 UA AND 1 MA
setplot $sweep
meas dc vi_250_v when trim=250u
meas dc vi_1000_v when trim=1m
alter @via[acmag] = 1
alter @vina[acmag] = 0
alter @vinb[acmag] = 0
alter via dc = {$sweep}.vi_250_v
ac dec 20 100 100meg
let trim_a = -i(vina)
let node_a = -i(via)
wrdata ocl_trim_250.txt trim_a node_a
alter via dc = {$sweep}.vi_1000_v
ac dec 20 100 100meg
let trim_a = -i(vina)
let node_a = -i(via)
wrdata ocl_trim_1000.txt trim_a node_a
.endc
.end

* tia eye with PRBS7 at 2 Gb/s
.include cells/tia.spice
.include cells/tia_amp.spice
.include cells/tia_bias.spice
.include cells/tia_input.spice
.include cells/tia_gain.spice
.include cells/tia_follower.spice
.include cells/tia_feedback.spice
.include cells/tia_ocl.spice

vdd vdd 0 {vdd}
iref vdd iref 100u
xdut vdd 0 iref ina inb outa outb outa outb ocl_en imon tia
vocl_en ocl_en 0 {vdd}
.include benches/prbs7_2g.inc
iin inb ina dc 0 ac 1
.include benches/harness.inc

.option method=gear

.control
* TRANSIMPEDANCE AT 1 MHZ
ac lin 1 1meg 1meg
let zt_ohm = mag(v(outa) - v(outb))
wrdata eye_zt.txt zt_ohm

* 10 ns of settling, then one pattern period
tran 1p 73.5n 0 5p
let vd = v(outa) - v(outb)
wrdata eye_wave.txt vd
.endc
.end

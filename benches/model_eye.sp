* eye with PRBS7 at 2 Gb/s and input noise, device in dut.inc

vdd vdd 0 {vdd}
iref vdd iref 100u
xdut vdd 0 iref ina inb outa outb outa outb vdd dut
.include benches/prbs7_2g.inc
.include noise_sources.inc
iin inb ina dc 0 ac 1
.include benches/harness.inc
* after the harness, so that the device's own options win
.include dut.inc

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

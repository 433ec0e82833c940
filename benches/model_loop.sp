* differential and common-mode loop gain of the device in dut.inc

vdd vdd 0 {vdd}
iref vdd iref 100u
* The offset loop is disabled, since the probes do not break its path from
* the outputs to the inputs, and below its corner it takes the loop gain.
xdut vdd 0 iref ina inb outa outb fba fbb 0 dut

* LOOP PROBES
vloopa fba outa dc 0 ac 0
vloopb fbb outb dc 0 ac 0
iloopa 0 fba dc 0 ac 0
iloopb 0 fbb dc 0 ac 0

.include benches/harness.inc
* after the harness, so that the device's own options win
.include dut.inc
.include benches/tian.ctl
.end

* differential transimpedance and bandwidth of the device in dut.inc

vdd vdd 0 {vdd}
iref vdd iref 100u
xdut vdd 0 iref ina inb outa outb outa outb vdd dut
iin inb ina dc 0 ac 1
isingle 0 ina dc 0 ac 0
.include benches/harness.inc
* after the harness, so that the device's own options win
.include dut.inc

.control
op
let vocm_v = (v(outa) + v(outb)) / 2
let vin_v = (v(ina) + v(inb)) / 2
echo "vocm_v = $&vocm_v"
echo "vin_v = $&vin_v"
.endc
.include benches/zt.ctl
.end

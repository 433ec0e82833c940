* lower -3 dB corner of the differential transimpedance of the device in dut.inc, dark and with 1 mA into ina

vdd vdd 0 {vdd}
iref vdd iref 100u
xdut vdd 0 iref ina inb outa outb outa outb vdd dut
iin inb ina dc 0 ac 1
ilight 0 ina dc 0
.include benches/harness.inc
* after the harness, so that the device's own options win
.include dut.inc

.control
* DARK
* The corner is taken 3 dB under the transimpedance at 10 MHz, where the
* offset loop has no gain left.
ac dec 20 100 20meg
let ztdb = db(v(outa) - v(outb))
meas ac mid_dark_dbohm find ztdb at=10meg
let edge = mid_dark_dbohm - 3
meas ac low_dark_hz when ztdb=edge rise=1
let low_dark_khz = low_dark_hz / 1e3
echo "low_dark_khz = $&low_dark_khz"
wrdata low_dark.txt ztdb

* 1 MA INTO INA
alter ilight dc = 1m
ac dec 20 100 20meg
let ztdb = db(v(outa) - v(outb))
meas ac mid_light_dbohm find ztdb at=10meg
let edge = mid_light_dbohm - 3
meas ac low_light_hz when ztdb=edge rise=1
let low_light_khz = low_light_hz / 1e3
echo "low_light_khz = $&low_light_khz"
wrdata low_light.txt ztdb
.endc
.end

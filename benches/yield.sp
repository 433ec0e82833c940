* transimpedance and bandwidth of tia_amp with tia_feedback under mismatch
.include cells/tia_amp.spice
.include cells/tia_bias.spice
.include cells/tia_input.spice
.include cells/tia_gain.spice
.include cells/tia_follower.spice
.include cells/tia_feedback.spice
.include cells/tia_ocl.spice
.include benches/wire_loads.inc

vdd vdd 0 {vdd}
iref vdd iref 100u
xdut vdd 0 iref ina inb outa outb outa outb ocl_en imon tia_wired
vocl_en ocl_en 0 {vdd}
iin inb ina dc 0 ac 1
.include benches/harness.inc

.control
* AC analysis
ac dec 40 100k 20g
let ztdb = db(v(outa) - v(outb))
meas ac zt_dbohm find ztdb at=1meg
let edge = zt_dbohm - 3
meas ac bw_hz when ztdb=edge fall=1
let bw_ghz = bw_hz / 1e9
let pass = (zt_dbohm ge 60) * (bw_ghz ge 1.0)
echo "pass = $&pass"
echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
.endc
.end

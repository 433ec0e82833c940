* supply rejection of tia_amp with tia_feedback under mismatch
.include cells/tia_amp.spice
.include cells/tia_bias.spice
.include cells/tia_input.spice
.include cells/tia_gain.spice
.include cells/tia_follower.spice
.include cells/tia_feedback.spice
.include cells/tia_ocl.spice
.include benches/wire_loads.inc

vdd vdd 0 dc {vdd} ac 10m
iref vdd iref 100u
xdut vdd 0 iref ina inb outa outb outa outb ocl_en imon tia_wired
vocl_en ocl_en 0 {vdd}
.include benches/harness.inc

.control
* AC analysis
ac dec 20 1meg 10g
let dm_db = db((v(outa) - v(outb)) / 10m)
let cm_db = db((v(outa) + v(outb)) / 2 / 10m)
meas ac psrr_dm_1meg_db find dm_db at=1meg
meas ac psrr_dm_db find dm_db at=100meg
meas ac psrr_dm_1g_db find dm_db at=1g
meas ac psrr_cm_1meg_db find cm_db at=1meg
meas ac psrr_cm_db find cm_db at=100meg
meas ac psrr_cm_1g_db find cm_db at=1g
.endc
.end

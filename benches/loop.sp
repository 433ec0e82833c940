* tia differential and common-mode loop gain at the feedback pins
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
xdut vdd 0 iref ina inb outa outb fba fbb ocl_en imon tia
vocl_en ocl_en 0 0

* LOOP PROBES
vloopa fba outa dc 0 ac 0
vloopb fbb outb dc 0 ac 0
iloopa 0 fba dc 0 ac 0
iloopb 0 fbb dc 0 ac 0

.include benches/harness.inc
.include benches/tian.ctl
.end

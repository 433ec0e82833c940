* offset-loop settling of tia from dark to 250 uA of average photocurrent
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

* PHOTODIODE
vpd_bias pd_bias 0 {vdd}
iphoto pd_bias ina dc 0 pwl(0 0 2u 0 2.1u 250u)
.include benches/harness.inc

.control
* STEP
* tmax 50 ns over 110 us: about 2,200 steps, plus those the 100 ns edge takes
tran 50n 110u 0 50n
let dm_abs = abs(v(outa) - v(outb))
meas tran dm_peak max dm_abs from=2u to=110u
meas tran dm_end find dm_abs at=110u
meas tran last_out when dm_abs=5m fall=last
let settle_us = (last_out - 2u) * 1e6
if dm_end gt 5m
  let settle_us = 1e3
end
let dm_peak_mv = 1e3 * dm_peak
echo "dm_peak_mv = $&dm_peak_mv"
echo "settle_us = $&settle_us"
.endc
.end

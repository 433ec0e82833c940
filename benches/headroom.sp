* headroom of tia_amp with tia_feedback after the supply ramp
.include cells/tia_amp.spice
.include cells/tia_bias.spice
.include cells/tia_input.spice
.include cells/tia_gain.spice
.include cells/tia_follower.spice
.include cells/tia_feedback.spice
.include cells/tia_ocl.spice
.include benches/wire_loads.inc

* the reference has its own supply, as in the power bench
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vref_supply vref 0 dc {vdd} pwl(0 0 1u {vdd})
iref vref iref 100u
xdut vdd 0 iref ina inb outa outb outa outb ocl_en imon tia_wired
vocl_en ocl_en 0 dc {vdd} pwl(0 0 1u {vdd})

* PHOTODIODE
vpd_bias pd_bias 0 dc {vdd} pwl(0 0 1u {vdd})
iphoto pd_bias ina dc 0
.include benches/harness.inc

.control
* RAMP
tran 1n 3u
meas tran outa_end find v(outa) at=3u
meas tran x1a_end find v(xdut.x1a) at=3u
meas tran x2a_end find v(xdut.x2a) at=3u
set outa_end = $&outa_end
set x1a_end = $&x1a_end
set x2a_end = $&x2a_end

* OPERATING POINT
* Device values are read from an operating point, which must be the state that
* the ramp reached.
op
let ramp_error_mv = 1e3 * abs(v(outa) - $outa_end)
let step_mv = 1e3 * abs(v(xdut.x1a) - $x1a_end)
if step_mv gt ramp_error_mv
  let ramp_error_mv = step_mv
end
let step_mv = 1e3 * abs(v(xdut.x2a) - $x2a_end)
if step_mv gt ramp_error_mv
  let ramp_error_mv = step_mv
end

* GAIN-STAGE CURRENT
let i2_ma = 0
foreach finger 1 2 3 4 5
  let i2_ma = i2_ma + @n.xdut.xgain.xm2a_{$finger}.nsg13_lv_nmos[ids] * 1e3
end

* LEAST MARGIN
* dark, then with 1 mA of average photocurrent on ina
foreach photo 0 1e-3
if $photo ne 0
  alter iphoto dc = $photo
  op
end
let margin = 10
set least = none
foreach device xinput.xm1a_1.nsg13_lv_nmos xinput.xm1b_1.nsg13_lv_nmos xinput.xmb1a_1.nsg13_lv_nmos
+ xinput.xmb1b_1.nsg13_lv_nmos xinput.xm1pa_1.nsg13_lv_pmos xinput.xm1pb_1.nsg13_lv_pmos
+ xgain.xm2a_1.nsg13_lv_nmos xgain.xm2b_1.nsg13_lv_nmos xgain.xm2ca_1.nsg13_lv_nmos
+ xgain.xm2cb_1.nsg13_lv_nmos xgain.xmp2a_1.nsg13_lv_pmos xgain.xmp2b_1.nsg13_lv_pmos
+ xfollower.xm3a_1.nsg13_lv_nmos xfollower.xm3b_1.nsg13_lv_nmos xfollower.xmb3a_1.nsg13_lv_nmos
+ xfollower.xmb3b_1.nsg13_lv_nmos xbias.xmiref_diode_1.nsg13_lv_nmos
+ xbias.xmpref_sink_1.nsg13_lv_nmos xbias.xmpref_diode_1.nsg13_lv_pmos
+ xbias.xmvggl_feed_1.nsg13_lv_pmos xbias.xminput_replica_1.nsg13_lv_nmos xbias.xmx1_replica.nsg13_lv_nmos xbias.xmx1_replica_feed_1.nsg13_lv_pmos
+ xbias.xmnsink_feed_1.nsg13_lv_pmos xbias.xmnsink_diode.nsg13_lv_nmos
+ xbias.xmnfol_feed_1.nsg13_lv_pmos xbias.xmnfol_diode.nsg13_lv_nmos
+ xbias.xmcascode_replica.nsg13_lv_nmos xbias.xmpsrc_diode_1.nsg13_lv_pmos
+ xbias.xmpsrc_sink_1.nsg13_lv_nmos xbias.xmx1_feed_1.nsg13_lv_pmos xbias.xmx1_diode_1.nsg13_lv_nmos
+ xbias.xmx1_copy_1.nsg13_lv_nmos xbias.xmx1_return_1.nsg13_lv_pmos xbias.xmr1_diode_1.nsg13_lv_pmos
+ xbias.xmr1_copy.nsg13_lv_pmos xbias.xmpbleed_diode_1.nsg13_lv_pmos
+ xbias.xmpbleed_sink_1.nsg13_lv_nmos xbias.xmout_replica.nsg13_lv_nmos
+ xbias.xmout_sink_1.nsg13_lv_nmos xbias.xmfollower_replica.nsg13_lv_nmos
+ xbias.xmfollower_copy.nsg13_lv_nmos xbias.xmr2_diode_1.nsg13_lv_pmos
+ xbias.xmr2_copy_1.nsg13_lv_pmos
+ xocl.xmcascode_feed_a.nsg13_lv_pmos xocl.xmcascode_feed_b.nsg13_lv_pmos xocl.xmconvert_a_1.nsg13_lv_nmos
+ xocl.xmconvert_b_1.nsg13_lv_nmos xocl.xmconvert_cascode_a_1.nsg13_lv_nmos
+ xocl.xmconvert_cascode_b_1.nsg13_lv_nmos xocl.xmconvert_copy_a_1.nsg13_lv_pmos
+ xocl.xmconvert_copy_b_1.nsg13_lv_pmos xocl.xmcopy_a1.nsg13_lv_nmos xocl.xmcopy_a2.nsg13_lv_nmos
+ xocl.xmcopy_b1.nsg13_lv_nmos xocl.xmcopy_b2.nsg13_lv_nmos xocl.xmcopy_cascode_a1.nsg13_lv_nmos
+ xocl.xmcopy_cascode_a2.nsg13_lv_nmos xocl.xmcopy_cascode_b1.nsg13_lv_nmos
+ xocl.xmcopy_cascode_b2.nsg13_lv_nmos xocl.xmexcess_out_a_1.nsg13_lv_pmos xocl.xmexcess_out_b_1.nsg13_lv_pmos
+ xocl.xmfeed_cascode_a_1.nsg13_lv_pmos xocl.xmfeed_cascode_b_1.nsg13_lv_pmos xocl.xmia.nsg13_lv_pmos
+ xocl.xmib.nsg13_lv_pmos xocl.xmlevel_feed.nsg13_lv_pmos xocl.xmpcas_sink.nsg13_lv_nmos
+ xocl.xmpull_a.nsg13_lv_nmos xocl.xmpull_b.nsg13_lv_nmos xocl.xmq_feed.nsg13_lv_pmos
+ xocl.xmselect_a.nsg13_lv_pmos xocl.xmselect_b.nsg13_lv_pmos xocl.xmselect_q.nsg13_lv_pmos
+ xocl.xmselect_tail.nsg13_lv_pmos xocl.xmstart_sink_a.nsg13_lv_nmos xocl.xmstart_sink_b.nsg13_lv_nmos
+ xocl.xmtail.nsg13_lv_pmos xocl.xmtrima_1.nsg13_lv_nmos xocl.xmtrimb_1.nsg13_lv_nmos
+ xocl.xmvon_feed.nsg13_lv_pmos
+ xbias.xmpocl_feed.nsg13_lv_nmos xbias.xmpocl_diode_1.nsg13_lv_pmos
  let m = @n.xdut.{$device}[vds] - @n.xdut.{$device}[vdss]
  if m lt margin
    let margin = m
    set least = $device
  end
end
let margin_mv = margin * 1e3
if $photo eq 0
  echo "margin_mv = $&margin_mv"
  echo "i2_ma = $&i2_ma"
  echo "ramp_error_mv = $&ramp_error_mv"
  echo "least margin at $least"
else
  echo "margin_light_mv = $&margin_mv"
  echo "least margin with light at $least"
end
end
.endc
.end

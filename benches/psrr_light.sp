* tia supply rejection with the photodiode's average current on ina, offset loop on
.include cells/tia.spice
.include cells/tia_amp.spice
.include cells/tia_bias.spice
.include cells/tia_input.spice
.include cells/tia_gain.spice
.include cells/tia_follower.spice
.include cells/tia_feedback.spice
.include cells/tia_ocl.spice

vdd vdd 0 dc {vdd} ac 10m
iref vdd iref 100u
xdut vdd 0 iref ina inb outa outb outa outb ocl_en imon tia
vocl_en ocl_en 0 {vdd}

* PHOTODIODE
* its bias is outside the IP and carries no ripple
vpd_bias pd_bias 0 {vdd}
iphoto pd_bias ina dc 250u
.include benches/harness.inc

.control
* 250 UA, THEN 1 MA
set psrr_most = -1000
foreach level 250e-6 1e-3
  alter iphoto dc = $level
  ac dec 10 1meg 100meg
  let dm_db = db((v(outa) - v(outb)) / 10m)
  meas ac at_1meg find dm_db at=1meg
  meas ac at_100meg find dm_db at=100meg
  let level_ua = $level * 1e6
  echo "psrr_light_1meg_$&level_ua = $&at_1meg"
  echo "psrr_light_100meg_$&level_ua = $&at_100meg"
  if at_1meg gt $psrr_most
    set psrr_most = $&at_1meg
  end
  if at_100meg gt $psrr_most
    set psrr_most = $&at_100meg
  end
end
echo "psrr_light_db = $psrr_most"
.endc
.end

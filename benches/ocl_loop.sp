* offset-loop gain at the sense inputs of both halves, dark and at 1 mA
.include cells/tia_bias.spice
.include cells/tia_input.spice
.include cells/tia_gain.spice
.include cells/tia_follower.spice
.include cells/tia_feedback.spice
.include cells/tia_ocl.spice
.include benches/wire_loads.inc

vdd vdd 0 {vdd}
iref vdd iref 100u
vocl_en ocl_en 0 {vdd}

* AMPLIFIER, SENSE INPUTS OPEN
* tia_wired with the loop's sense pins brought out, since a drawn net can't be cut
.subckt tia_sense_open vdd vss iref ina inb outa outb sensea senseb ocl_en imon
xbias vdd vss iref vggl vcas nsink psrc pbleed nfol pocl tia_bias
xinput vdd vss ina inb x1a x1b vggl nsink psrc tia_input
xgain vdd vss x1a x1b x2a x2b vcas pbleed tia_gain
xfollower vdd vss x2a x2b outa outb nfol tia_follower
xfeedback ina inb outa outb vss tia_feedback
xocl vdd vss sensea senseb ina inb ocl_en imon pocl tia_ocl
xcwa ina vss cparasitic c={cw_in}
xcwb inb vss cparasitic c={cw_in}
xcx1a x1a vss cparasitic c={cw_x1}
xcx1b x1b vss cparasitic c={cw_x1}
xcx2a x2a vss cparasitic c={cw_x2a}
xcx2b x2b vss cparasitic c={cw_x2b}
xcoa outa vss cparasitic c={cw_outa}
xcob outb vss cparasitic c={cw_outb}
.ends tia_sense_open
xdut vdd 0 iref ina inb outa outb sensea senseb ocl_en imon tia_sense_open

* PHOTODIODE
vpd_bias pd_bias 0 {vdd}
iphoto pd_bias ina dc 0

* LOOP PROBES
vsensea sensea outa dc 0 ac 0
vsenseb senseb outb dc 0 ac 0
isensea 0 sensea dc 0 ac 0
isenseb 0 senseb dc 0 ac 0
.include benches/harness.inc

.control
set pm_least = 180
foreach level 0 1e-3
  alter iphoto dc = $level
.endc
.include benches/sense_tian.ctl
.control
  echo "pm_ocl_at_$level = $pm_sense"
  if $pm_sense lt $pm_least
    set pm_least = $pm_sense
  end
end
echo "pm_ocl_deg = $pm_least"
.endc
.end

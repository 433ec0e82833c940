* tia transimpedance with the offset loop on and the photodiode's average current on ina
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
* the average current comes from the photodiode's own bias, the signal floats
vpd_bias pd_bias 0 {vdd}
iphoto pd_bias ina dc 0
iin inb ina dc 0 ac 1
.include benches/harness.inc


* DARK
.include benches/lowcorner.ctl
.control
set zt_dark = $zt_1m
let f_low_khz = $f_low_hz / 1e3
set f_low_most = $&f_low_khz
set peaking_most = $peak_low_db
echo "f_low_dark_khz = $f_low_most"

* 250 UA
alter iphoto dc = 250e-6
.endc
.include benches/lowcorner.ctl
.control
let zt_dbohm = $zt_1m
let bw_ghz = $bw_hz / 1e9
let shift = abs($zt_1m - $zt_dark)
set shift_most = $&shift
echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
let f_low_khz = $f_low_hz / 1e3
if f_low_khz gt $f_low_most
  set f_low_most = $&f_low_khz
end
if $peak_low_db gt $peaking_most
  set peaking_most = $peak_low_db
end

* 1 MA
alter iphoto dc = 1e-3
.endc
.include benches/lowcorner.ctl
.control
let shift = abs($zt_1m - $zt_dark)
if shift gt $shift_most
  set shift_most = $&shift
end
let f_low_khz = $f_low_hz / 1e3
if f_low_khz gt $f_low_most
  set f_low_most = $&f_low_khz
end
if $peak_low_db gt $peaking_most
  set peaking_most = $peak_low_db
end

echo "zt_shift_db = $shift_most"
echo "f_low_khz = $f_low_most"
echo "peaking_db = $peaking_most"
.endc
.end

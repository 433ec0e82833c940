* second-order high-pass at 20 kHz with a Q of 2, so it peaks below 1 MHz
vin in 0 dc 0 ac 1
chp in outa 10n
lhp outa 0 6.3326m
rhp outa 0 1.5916k
voutb outb 0 0
.include benches/lowcorner.ctl
.control
echo "zt_1m = $zt_1m"
echo "f_low_hz = $f_low_hz"
echo "peak_low_db = $peak_low_db"
.endc
.end

* band-pass with its lower corner at 10 kHz and upper at 100 MHz
vin in 0 dc 0 ac 1
chp in n1 15.915n
rhp n1 0 1k
ebuf n2 0 n1 0 1
rlp n2 outa 1k
clp outa 0 1.5915p
voutb outb 0 0
.include benches/lowcorner.ctl
.control
echo "zt_1m = $zt_1m"
echo "f_low_hz = $f_low_hz"
echo "bw_hz = $bw_hz"
echo "peak_low_db = $peak_low_db"
.endc
.end

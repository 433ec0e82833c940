* no outb node, so the response can't be formed
vin in 0 dc 0 ac 1
rload in outa 1k
rground outa 0 1k
.include benches/lowcorner.ctl
.control
echo "f_low_hz = $f_low_hz"
.endc
.end

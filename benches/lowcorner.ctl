* Keep a comment on the first line. When an included file starts with .control,
* ngspice strips every $ below as if it began a netlist comment.
.control
* LOWER CORNER, BANDWIDTH AND PEAKING
* Each call sets zt_1m (dBOhm), f_low_hz, bw_hz and peak_low_db, the most
* that the response rises over its 1 MHz value below 1 MHz.
ac dec 20 10 20g
let ztdb = db(v(outa) - v(outb))
meas ac zt_at_1m find ztdb at=1meg
let edge = zt_at_1m - 3
meas ac f_low_at when ztdb=edge rise=1
meas ac bw_at when ztdb=edge fall=1
meas ac peak_low max ztdb from=10 to=1meg
let peak_rise = peak_low - zt_at_1m
set zt_1m = $&zt_at_1m
set f_low_hz = $&f_low_at
set bw_hz = $&bw_at
set peak_low_db = $&peak_rise
.endc

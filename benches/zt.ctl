* Keep a comment on the first line. When an included file starts with .control,
* ngspice strips every $ below as if it began a netlist comment.
.control
* AC analysis
ac dec 40 100k 20g
let ztdb = db(v(outa) - v(outb))
meas ac zt_dbohm find ztdb at=1meg
let edge = zt_dbohm - 3
meas ac bw_hz when ztdb=edge fall=1
meas ac peak_dbohm max ztdb
let bw_ghz = bw_hz / 1e9
let peaking_db = peak_dbohm - zt_dbohm
echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
wrdata ac_zt.txt ztdb
set zt_dbohm = $&zt_dbohm

* ONE INPUT
* isingle drives ina alone, so inb sees only its own photodiode.
alter @iin[acmag] = 0
alter @isingle[acmag] = 1
ac lin 1 1meg 1meg
let zt_single = mag(v(outa) - v(outb))
let zt_single_dbohm = db(vecmax(zt_single))
let single_step_db = $zt_dbohm - zt_single_dbohm
echo "zt_single_dbohm = $&zt_single_dbohm"
echo "single_step_db = $&single_step_db"
.endc

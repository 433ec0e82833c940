Tian loop gain crossing -180 deg three times
.include tests/cases/tian_chain.inc
xa fba outa tian_chain t0=3 pa=1meg pb=1meg pc=1meg za=20meg zb=20meg p9=1g
xb fbb outb tian_chain t0=3 pa=1meg pb=1meg pc=1meg za=20meg zb=20meg p9=1g

* LOOP PROBES
vloopa fba outa dc 0 ac 0
vloopb fbb outb dc 0 ac 0
iloopa 0 fba dc 0 ac 0
iloopb 0 fbb dc 0 ac 0

.include benches/tian.ctl
.end

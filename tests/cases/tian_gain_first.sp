Tian loop gain crossing 0 dB three times, worst at the first
.include tests/cases/tian_chain.inc
xa fba outa tian_chain t0=80 pa=2.5meg pb=2.5meg za=35meg zb=35meg zr=500meg f0=700meg q=1.5 p9=5g
xb fbb outb tian_chain t0=80 pa=2.5meg pb=2.5meg za=35meg zb=35meg zr=500meg f0=700meg q=1.5 p9=5g

* LOOP PROBES
vloopa fba outa dc 0 ac 0
vloopb fbb outb dc 0 ac 0
iloopa 0 fba dc 0 ac 0
iloopb 0 fbb dc 0 ac 0

.include benches/tian.ctl
.end

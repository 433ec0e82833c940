Tian loop gain crossing 0 dB three times, worst at the last
.include tests/cases/tian_chain.inc
xa fba outa tian_chain t0=6 pa=10meg za=100meg f0=1g q=2
xb fbb outb tian_chain t0=6 pa=10meg za=100meg f0=1g q=2

* LOOP PROBES
vloopa fba outa dc 0 ac 0
vloopb fbb outb dc 0 ac 0
iloopa 0 fba dc 0 ac 0
iloopb 0 fbb dc 0 ac 0

.include benches/tian.ctl
.end

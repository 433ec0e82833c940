* One half of an ideal unilateral loop: out = -t0*H(f)*v(in), so Tian's method
* reads T = H exactly. H has real poles pa, pb, pc, a double pole p9, real zeros
* za, zb, zr and a complex pole pair at f0 with quality q; a term at 1e15 Hz is
* left out in effect.
.subckt tian_chain in out t0=1 pa=1e15 pb=1e15 pc=1e15 za=1e15 zb=1e15 zr=1e15 f0=1e15 q=0.5 p9=1e15
.param rs=1k twopi=6.283185307179586

* REAL POLES
gpa 0 na in 0 {1/rs}
rpa na 0 {rs}
cpa na 0 {1/(twopi*rs*pa)}
gpb 0 nb na 0 {1/rs}
rpb nb 0 {rs}
cpb nb 0 {1/(twopi*rs*pb)}
gpc 0 nc nb 0 {1/rs}
rpc nc 0 {rs}
cpc nc 0 {1/(twopi*rs*pc)}

* REAL ZEROS
gza 0 nza nc 0 {1/rs}
rza nza nzal {rs}
lza nzal 0 {rs/(twopi*za)}
gzb 0 nzb nza 0 {1/rs}
rzb nzb nzbl {rs}
lzb nzbl 0 {rs/(twopi*zb)}
gzr 0 nzr nzb 0 {1/rs}
rzr nzr nzrl {rs}
lzr nzrl 0 {rs/(twopi*zr)}

* COMPLEX POLE PAIR
epair npin 0 nzr 0 1
rpair npin npl {rs}
lpair npl npc {q*rs/(twopi*f0)}
cpair npc 0 {1/(twopi*f0*q*rs)}

* DOUBLE POLE
g9a 0 n9a npc 0 {1/rs}
r9a n9a 0 {rs}
c9a n9a 0 {1/(twopi*rs*p9)}
g9b 0 n9b n9a 0 {1/rs}
r9b n9b 0 {rs}
c9b n9b 0 {1/(twopi*rs*p9)}

* OUTPUT
eout out 0 n9b 0 {-t0}
.ends

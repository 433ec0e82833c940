.subckt demo vdd vss a b
xm1a_1 a g s vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1a_2 a g s vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1a_3 a g s vss sg13_lv_nmos w=10u l=0.25u ng=1
xmq2 a g vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2
xmg_decap_1 vss g vss vss sg13_lv_nmos w=10u l=5u ng=1
xr_1 vdd r_1 vss rppd w=2u l=3.9u
xr_2 r_1 r_2 vss rppd w=2u l=3.9u
xr_3 r_2 a vss rppd w=2u l=3.9u
xr_4 vdd r_4 vss rppd w=2u
+ l=3.9u
xr_5 r_4 r_5 vss rppd w=2u l=3.9u
xr_6 r_5 a vss rppd w=2u l=3.9u
xrs s vss vss rppd w=2u l=10u
xc a b cap_cmim w=8u l=8u
.ends demo

.subckt half vdd vss gate drain
xm1_1 drain gate vss vss sg13_lv_nmos w=10u l=0.3u ng=1 ; first finger
xm1_2 drain gate vss vss sg13_lv_nmos w=10u l=0.3u ng=1
xmp_1 drain tail vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
xcap tail vss cap_cmim w=8u l=8u
.ends half

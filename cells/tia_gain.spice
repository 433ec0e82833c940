.subckt tia_gain vdd vss x1a x1b x2a x2b vcas pbleed

* DIFFERENTIAL PAIR
xm2a_1 m2a x1a vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ; shortest L for fT2, narrow enough that x1 leaves M1 and MB1 their VDsat at ff_hot
xm2a_2 m2a x1a vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xm2a_3 m2a x1a vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xm2a_4 m2a x1a vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xm2a_5 m2a x1a vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xm2b_1 m2b x1b vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ; matches xm2a
xm2b_2 m2b x1b vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xm2b_3 m2b x1b vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xm2b_4 m2b x1b vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xm2b_5 m2b x1b vss vss sg13_lv_nmos w=10u l=0.13u ng=1

* CASCODES
xm2ca_1 x2a vcas m2a vss sg13_lv_nmos w=10u l=0.13u ng=1 ; low VGS at R2's current keeps M2 saturated
xm2ca_2 x2a vcas m2a vss sg13_lv_nmos w=10u l=0.13u ng=1
xm2ca_3 x2a vcas m2a vss sg13_lv_nmos w=10u l=0.13u ng=1
xm2ca_4 x2a vcas m2a vss sg13_lv_nmos w=10u l=0.13u ng=1
xm2ca_5 x2a vcas m2a vss sg13_lv_nmos w=10u l=0.13u ng=1
xm2ca_6 x2a vcas m2a vss sg13_lv_nmos w=10u l=0.13u ng=1
xm2cb_1 x2b vcas m2b vss sg13_lv_nmos w=10u l=0.13u ng=1 ; matches xm2ca
xm2cb_2 x2b vcas m2b vss sg13_lv_nmos w=10u l=0.13u ng=1
xm2cb_3 x2b vcas m2b vss sg13_lv_nmos w=10u l=0.13u ng=1
xm2cb_4 x2b vcas m2b vss sg13_lv_nmos w=10u l=0.13u ng=1
xm2cb_5 x2b vcas m2b vss sg13_lv_nmos w=10u l=0.13u ng=1
xm2cb_6 x2b vcas m2b vss sg13_lv_nmos w=10u l=0.13u ng=1

* BLEED SOURCES
xmp2a_1 m2a pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; 8 times the pbleed diode
xmp2a_2 m2a pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2a_3 m2a pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2a_4 m2a pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2a_5 m2a pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2a_6 m2a pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2a_7 m2a pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2a_8 m2a pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2a_9 m2a pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2a_10 m2a pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2a_11 m2a pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2a_12 m2a pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2a_13 m2a pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2a_14 m2a pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2a_15 m2a pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2a_16 m2a pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2b_1 m2b pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; matches xmp2a
xmp2b_2 m2b pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2b_3 m2b pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2b_4 m2b pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2b_5 m2b pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2b_6 m2b pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2b_7 m2b pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2b_8 m2b pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2b_9 m2b pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2b_10 m2b pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2b_11 m2b pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2b_12 m2b pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2b_13 m2b pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2b_14 m2b pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2b_15 m2b pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmp2b_16 m2b pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1

* LOADS
xr2a vdd x2a vss rppd w=4u l=5.5u ; 375 ohm, A_CS against the x2 pole
xr2b vdd x2b vss rppd w=4u l=5.5u ; matches xr2a
.ends tia_gain

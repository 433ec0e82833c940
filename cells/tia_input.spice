.subckt tia_input vdd vss ina inb x1a x1b vggl nsink psrc

* COMMON-GATE INPUT
xm1a_1 x1a vggl ina vss sg13_lv_nmos w=10u l=0.25u ng=1 ; wide, for the VDsat that the stack leaves at ff_hot and gm1 against Cin
xm1a_2 x1a vggl ina vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1a_3 x1a vggl ina vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1a_4 x1a vggl ina vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1a_5 x1a vggl ina vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1a_6 x1a vggl ina vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1a_7 x1a vggl ina vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1a_8 x1a vggl ina vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1a_9 x1a vggl ina vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1a_10 x1a vggl ina vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1a_11 x1a vggl ina vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1a_12 x1a vggl ina vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1a_13 x1a vggl ina vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1a_14 x1a vggl ina vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1a_15 x1a vggl ina vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1a_16 x1a vggl ina vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1a_17 x1a vggl ina vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1a_18 x1a vggl ina vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1b_1 x1b vggl inb vss sg13_lv_nmos w=10u l=0.25u ng=1 ; matches xm1a
xm1b_2 x1b vggl inb vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1b_3 x1b vggl inb vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1b_4 x1b vggl inb vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1b_5 x1b vggl inb vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1b_6 x1b vggl inb vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1b_7 x1b vggl inb vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1b_8 x1b vggl inb vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1b_9 x1b vggl inb vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1b_10 x1b vggl inb vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1b_11 x1b vggl inb vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1b_12 x1b vggl inb vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1b_13 x1b vggl inb vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1b_14 x1b vggl inb vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1b_15 x1b vggl inb vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1b_16 x1b vggl inb vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1b_17 x1b vggl inb vss sg13_lv_nmos w=10u l=0.25u ng=1
xm1b_18 x1b vggl inb vss sg13_lv_nmos w=10u l=0.25u ng=1

* INPUT SINKS
xmb1a_1 ina nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1 ; L 0.75 trades VDsat at ff_hot against noise and offset
xmb1a_2 ina nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1a_3 ina nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1a_4 ina nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1a_5 ina nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1a_6 ina nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1a_7 ina nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1a_8 ina nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1a_9 ina nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1a_10 ina nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1a_11 ina nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1a_12 ina nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1a_13 ina nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1a_14 ina nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1a_15 ina nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1a_16 ina nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1b_1 inb nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1 ; matches xmb1a
xmb1b_2 inb nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1b_3 inb nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1b_4 inb nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1b_5 inb nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1b_6 inb nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1b_7 inb nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1b_8 inb nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1b_9 inb nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1b_10 inb nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1b_11 inb nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1b_12 inb nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1b_13 inb nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1b_14 inb nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1b_15 inb nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmb1b_16 inb nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1

* INJECTION SOURCES
xm1pa_1 x1a psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; gm/ID 8 keeps its noise down, and its VDsat fits at 1.08 V
xm1pa_2 x1a psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pa_3 x1a psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pa_4 x1a psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pa_5 x1a psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pa_6 x1a psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pa_7 x1a psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pa_8 x1a psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pa_9 x1a psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pa_10 x1a psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pa_11 x1a psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pa_12 x1a psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pa_13 x1a psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pa_14 x1a psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pa_15 x1a psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pa_16 x1a psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pb_1 x1b psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; matches xm1pa
xm1pb_2 x1b psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pb_3 x1b psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pb_4 x1b psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pb_5 x1b psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pb_6 x1b psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pb_7 x1b psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pb_8 x1b psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pb_9 x1b psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pb_10 x1b psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pb_11 x1b psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pb_12 x1b psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pb_13 x1b psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pb_14 x1b psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pb_15 x1b psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xm1pb_16 x1b psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
* LOADS
xr1a_1 vdd r1a_1 vss rppd w=2u l=3.9u ; 1.08 kohm in 4 series by 2 parallel, A_CG against f2
xr1a_2 r1a_1 r1a_2 vss rppd w=2u l=3.9u
xr1a_3 r1a_2 r1a_3 vss rppd w=2u l=3.9u
xr1a_4 r1a_3 x1a vss rppd w=2u l=3.9u
xr1a_5 vdd r1a_5 vss rppd w=2u l=3.9u
xr1a_6 r1a_5 r1a_6 vss rppd w=2u l=3.9u
xr1a_7 r1a_6 r1a_7 vss rppd w=2u l=3.9u
xr1a_8 r1a_7 x1a vss rppd w=2u l=3.9u
xr1b_1 vdd r1b_1 vss rppd w=2u l=3.9u ; matches xr1a
xr1b_2 r1b_1 r1b_2 vss rppd w=2u l=3.9u
xr1b_3 r1b_2 r1b_3 vss rppd w=2u l=3.9u
xr1b_4 r1b_3 x1b vss rppd w=2u l=3.9u
xr1b_5 vdd r1b_5 vss rppd w=2u l=3.9u
xr1b_6 r1b_5 r1b_6 vss rppd w=2u l=3.9u
xr1b_7 r1b_6 r1b_7 vss rppd w=2u l=3.9u
xr1b_8 r1b_7 x1b vss rppd w=2u l=3.9u
.ends tia_input

.subckt tia_follower vdd vss x2a x2b outa outb nfol

* FOLLOWERS
xm3a_1 vdd x2a outa vss sg13_lv_nmos w=10u l=0.3u ng=1 ; A_SF near 0.7 into the 250 ohm load
xm3a_2 vdd x2a outa vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3a_3 vdd x2a outa vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3a_4 vdd x2a outa vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3a_5 vdd x2a outa vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3a_6 vdd x2a outa vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3a_7 vdd x2a outa vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3a_8 vdd x2a outa vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3a_9 vdd x2a outa vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3a_10 vdd x2a outa vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3a_11 vdd x2a outa vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3a_12 vdd x2a outa vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3b_1 vdd x2b outb vss sg13_lv_nmos w=10u l=0.3u ng=1 ; matches xm3a
xm3b_2 vdd x2b outb vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3b_3 vdd x2b outb vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3b_4 vdd x2b outb vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3b_5 vdd x2b outb vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3b_6 vdd x2b outb vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3b_7 vdd x2b outb vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3b_8 vdd x2b outb vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3b_9 vdd x2b outb vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3b_10 vdd x2b outb vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3b_11 vdd x2b outb vss sg13_lv_nmos w=10u l=0.3u ng=1
xm3b_12 vdd x2b outb vss sg13_lv_nmos w=10u l=0.3u ng=1

* FOLLOWER SINKS
xmb3a_1 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1 ; 100 uA a finger at L 0.35, so VDsat fits under the output level when hot
xmb3a_2 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3a_3 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3a_4 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3a_5 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3a_6 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3a_7 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3a_8 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3a_9 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3a_10 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3a_11 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3a_12 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3a_13 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3a_14 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3a_15 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3a_16 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3a_17 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3a_18 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3a_19 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3a_20 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3a_21 outa nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_1 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1 ; matches xmb3a
xmb3b_2 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_3 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_4 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_5 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_6 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_7 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_8 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_9 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_10 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_11 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_12 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_13 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_14 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_15 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_16 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_17 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_18 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_19 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_20 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
xmb3b_21 outb nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1
.ends tia_follower

.subckt tia_bias vdd vss iref vggl vcas nsink psrc pbleed nfol pocl

* REFERENCE
xmiref_diode_1 iref iref vss vss sg13_lv_nmos w=5u l=1u ng=1 ; long, so the copies hold 25 uA a finger
xmiref_diode_2 iref iref vss vss sg13_lv_nmos w=5u l=1u ng=1
xmiref_diode_3 iref iref vss vss sg13_lv_nmos w=5u l=1u ng=1
xmiref_diode_4 iref iref vss vss sg13_lv_nmos w=5u l=1u ng=1
xmpref_sink_1 pref iref vss vss sg13_lv_nmos w=5u l=1u ng=1 ; copies iref into the pMOS reference
xmpref_sink_2 pref iref vss vss sg13_lv_nmos w=5u l=1u ng=1
xmpref_sink_3 pref iref vss vss sg13_lv_nmos w=5u l=1u ng=1
xmpref_sink_4 pref iref vss vss sg13_lv_nmos w=5u l=1u ng=1
xmpref_diode_1 pref pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; short, so every pMOS copy keeps its VDS at 1.08 V
xmpref_diode_2 pref pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmpref_diode_3 pref pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmpref_diode_4 pref pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1

* VGGL
xmvggl_feed_1 vggl pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; 100 uA into the input replica
xmvggl_feed_2 vggl pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmvggl_feed_3 vggl pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmvggl_feed_4 vggl pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xminput_replica_1 vggl vggl ina_replica vss sg13_lv_nmos w=4u l=0.25u ng=1 ; M1's density, so ina sits at ina_replica
xminput_replica_2 vggl vggl ina_replica vss sg13_lv_nmos w=4u l=0.25u ng=1
xrinput_level ina_replica vss vss rppd w=2u l=13.9u ; with the split arm, ina near 0.33 V, about half of it a fixed share of x1_replica
xrinput_split x1_replica ina_replica vss rppd w=2u l=42.5u
xmx1_replica_feed_1 x1_replica pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; 175 uA, of which the split arm takes about 40
xmx1_replica_feed_2 x1_replica pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_replica_feed_3 x1_replica pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_replica_feed_4 x1_replica pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_replica_feed_5 x1_replica pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_replica_feed_6 x1_replica pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_replica_feed_7 x1_replica pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_replica x1_replica x1_replica vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; M2's density, so the input level falls with x1 at the fast corners
xmvggl_decap_1 vss vggl vss vss sg13_lv_nmos w=10u l=5u ng=1 ; holds the common-gate's gate at AC ground
xmvggl_decap_2 vss vggl vss vss sg13_lv_nmos w=10u l=5u ng=1

* NSINK
xmnsink_feed_1 nsink pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; 100 uA, one sink finger's current
xmnsink_feed_2 nsink pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmnsink_feed_3 nsink pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmnsink_feed_4 nsink pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmnsink_diode nsink nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1 ; one MB1 finger
xmnsink_decap_1 vss nsink vss vss sg13_lv_nmos w=10u l=5u ng=1 ; MB1's drain capacitance couples the inputs onto nsink
xmnsink_decap_2 vss nsink vss vss sg13_lv_nmos w=10u l=5u ng=1

* NFOL
xmnfol_feed_1 nfol pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; 100 uA, one follower-sink finger's current
xmnfol_feed_2 nfol pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmnfol_feed_3 nfol pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmnfol_feed_4 nfol pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmnfol_diode nfol nfol vss vss sg13_lv_nmos w=10u l=0.35u ng=1 ; one MB3 finger
xmnfol_decap_1 vss nfol vss vss sg13_lv_nmos w=10u l=5u ng=1 ; the outputs swing against MB3's drains
xmnfol_decap_2 vss nfol vss vss sg13_lv_nmos w=10u l=5u ng=1

* VCAS
xrvcas_feed vdd vcas vss rppd w=2u l=17u ; a resistor, so vcas follows the supply and M2 keeps its VDS at 1.32 V
xmcascode_replica vcas vcas tail_level vss sg13_lv_nmos w=3u l=0.13u ng=1 ; M2C's density in moderate inversion
xrtail_level tail_level vss vss rppd w=2u l=16u ; with the feed resistor, sets how far vcas follows the supply
xmvcas_decap_1 vss vcas vss vss sg13_lv_nmos w=10u l=5u ng=1 ; the cascode gates have little capacitance of their own
xmvcas_decap_2 vss vcas vss vss sg13_lv_nmos w=10u l=5u ng=1

* PSRC
xmpsrc_diode_1 psrc psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; 2 of M1P's 16 fingers
xmpsrc_diode_2 psrc psrc vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmpsrc_sink_1 psrc nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1 ; 2 of MB1's 16 fingers
xmpsrc_sink_2 psrc nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xrr1_replica_1 vdd r1_replica vss rppd w=2u l=26u ; four strings of about 6 times R1, short of 8 so that M1P injects less and the outputs sit near 0.25 V at ff_cold
xrr1_replica_2 r1_replica x1_level vss rppd w=2u l=26u
xrr1_replica_3 vdd r1_replica_2 vss rppd w=2u l=26u
xrr1_replica_4 r1_replica_2 x1_level vss rppd w=2u l=26u
xrr1_replica_5 vdd r1_replica_3 vss rppd w=2u l=26u
xrr1_replica_6 r1_replica_3 x1_level vss rppd w=2u l=26u
xrr1_replica_7 vdd r1_replica_4 vss rppd w=2u l=26u
xrr1_replica_8 r1_replica_4 x1_level vss rppd w=2u l=26u
xmx1_feed_1 x1_level pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; fixed 400 uA, so the level diode's density barely follows vdd
xmx1_feed_2 x1_level pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_feed_3 x1_level pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_feed_4 x1_level pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_feed_5 x1_level pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_feed_6 x1_level pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_feed_7 x1_level pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_feed_8 x1_level pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_feed_9 x1_level pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_feed_10 x1_level pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_feed_11 x1_level pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_feed_12 x1_level pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_feed_13 x1_level pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_feed_14 x1_level pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_feed_15 x1_level pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_feed_16 x1_level pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_diode_1 x1_level x1_level vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; M2's density, so x1_level follows x1; four times the current, since psrc multiplies its mismatch by eight
xmx1_diode_2 x1_level x1_level vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmx1_diode_3 x1_level x1_level vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmx1_diode_4 x1_level x1_level vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmx1_copy_1 r1_current x1_level vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmx1_copy_2 r1_current x1_level vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmx1_copy_3 r1_current x1_level vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmx1_copy_4 r1_current x1_level vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmx1_return_1 r1_current pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; takes the fixed 400 uA back out
xmx1_return_2 r1_current pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_return_3 r1_current pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_return_4 r1_current pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_return_5 r1_current pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_return_6 r1_current pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_return_7 r1_current pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_return_8 r1_current pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_return_9 r1_current pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_return_10 r1_current pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_return_11 r1_current pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_return_12 r1_current pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_return_13 r1_current pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_return_14 r1_current pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_return_15 r1_current pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmx1_return_16 r1_current pref vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmr1_diode_1 r1_current r1_current vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmr1_diode_2 r1_current r1_current vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmr1_diode_3 r1_current r1_current vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmr1_diode_4 r1_current r1_current vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmr1_copy psrc r1_current vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; subtracts a quarter of the R1 replica current at psrc
xmpsrc_decap_1 vdd psrc vdd vdd sg13_lv_pmos w=10u l=5u ng=1 ; to vdd, so the injection's VSG rides on the supply
xmpsrc_decap_2 vdd psrc vdd vdd sg13_lv_pmos w=10u l=5u ng=1

* PBLEED
xmpbleed_diode_1 pbleed pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; 2 of the bleed's 16 fingers
xmpbleed_diode_2 pbleed pbleed vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmpbleed_sink_1 pbleed nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1 ; 200 uA
xmpbleed_sink_2 pbleed nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmout_replica vdd vggl out_level vss sg13_lv_nmos w=10u l=0.25u ng=1 ; out_level sits one VGS under vggl
xmout_sink_1 out_level nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1 ; 300 uA
xmout_sink_2 out_level nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xmout_sink_3 out_level nsink vss vss sg13_lv_nmos w=10u l=0.75u ng=1
xrr2_replica vdd x2_level vss rppd w=2u l=23u ; 8 times R2
xmfollower_replica x2_level x2_level out_level vss sg13_lv_nmos w=8u l=0.3u ng=1 ; follower VGS over the output level
xmfollower_copy r2_current x2_level out_level vss sg13_lv_nmos w=8u l=0.3u ng=1
xmr2_diode_1 r2_current r2_current vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; wide, so the low VSG leaves the copy its VDS at 1.08 V
xmr2_diode_2 r2_current r2_current vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmr2_diode_3 r2_current r2_current vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmr2_copy_1 pbleed r2_current vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; subtracts the R2 replica current at pbleed
xmr2_copy_2 pbleed r2_current vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmr2_copy_3 pbleed r2_current vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmpbleed_decap_1 vdd pbleed vdd vdd sg13_lv_pmos w=10u l=5u ng=1 ; to vdd, so the bleed's VSG rides on the supply
xmpbleed_decap_2 vdd pbleed vdd vdd sg13_lv_pmos w=10u l=5u ng=1

* POCL
xmpocl_feed pocl iref vss vss sg13_lv_nmos w=1.6u l=8u ng=1 ; about 1.5 uA, a sixtieth of iref; long, so the units follow the supply little
xmpocl_diode_1 pocl pocl vdd vdd sg13_lv_pmos w=2u l=10u ng=1 ; six offset-loop units of about 280 nA
xmpocl_diode_2 pocl pocl vdd vdd sg13_lv_pmos w=2u l=10u ng=1
xmpocl_diode_3 pocl pocl vdd vdd sg13_lv_pmos w=2u l=10u ng=1
xmpocl_diode_4 pocl pocl vdd vdd sg13_lv_pmos w=2u l=10u ng=1
xmpocl_diode_5 pocl pocl vdd vdd sg13_lv_pmos w=2u l=10u ng=1
xmpocl_diode_6 pocl pocl vdd vdd sg13_lv_pmos w=2u l=10u ng=1
xmpocl_decap_1 vdd pocl vdd vdd sg13_lv_pmos w=10u l=5u ng=1 ; to vdd, so the units' VSG rides on the supply past the gates' overlap
xmpocl_decap_2 vdd pocl vdd vdd sg13_lv_pmos w=10u l=5u ng=1
.ends tia_bias

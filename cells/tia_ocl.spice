.subckt tia_ocl vdd vss outa outb ina inb ocl_en imon pocl

* SENSE LOW-PASS
* The pair's gate alone loads each string, so the sense pole sits far above the loop.
xrsa_1 outa rsa_1 vss rppd w=1u l=24u ; 50 kohm in eight pieces, so the sense path loads the output by little
xrsa_2 rsa_1 rsa_2 vss rppd w=1u l=24u
xrsa_3 rsa_2 rsa_3 vss rppd w=1u l=24u
xrsa_4 rsa_3 rsa_4 vss rppd w=1u l=24u
xrsa_5 rsa_4 rsa_5 vss rppd w=1u l=24u
xrsa_6 rsa_5 rsa_6 vss rppd w=1u l=24u
xrsa_7 rsa_6 rsa_7 vss rppd w=1u l=24u
xrsa_8 rsa_7 sa vss rppd w=1u l=24u
xrsb_1 outb rsb_1 vss rppd w=1u l=24u ; matches xrsa
xrsb_2 rsb_1 rsb_2 vss rppd w=1u l=24u
xrsb_3 rsb_2 rsb_3 vss rppd w=1u l=24u
xrsb_4 rsb_3 rsb_4 vss rppd w=1u l=24u
xrsb_5 rsb_4 rsb_5 vss rppd w=1u l=24u
xrsb_6 rsb_5 rsb_6 vss rppd w=1u l=24u
xrsb_7 rsb_6 rsb_7 vss rppd w=1u l=24u
xrsb_8 rsb_7 sb vss rppd w=1u l=24u

* INTEGRATOR
* The pair drives the converter gates at pa and pb, and the capacitors through rza and rzb. Their
* zero near 4 MHz leaves the loop a lift at 1 MHz that matches what the trim sink's output
* resistance takes from the transimpedance at 1 mA, so Zt at 1 MHz holds with light.
xmtail tail pocl vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 ; an eighth of a unit or so, which sets the integrator's gm; small, since the output common mode moves its drain
xmia pa sa tail vdd sg13_lv_pmos w=1.5u l=6u ng=1 ; small, since its gate charge lags the current near 1 MHz; the pull-downs set the offset
xmib pb sb tail vdd sg13_lv_pmos w=1.5u l=6u ng=1
xrza pa ia vss rppd w=1u l=28u ; about 7.3 kohm
xrzb pb ib vss rppd w=1u l=28u

* INTEGRATOR CAPACITORS
xcia_1 ia vss cap_cmim w=25u l=25u ; MIM, since a MOS gate leaks nanoamperes at ff_hot against the pair's 35 nA
xcia_2 ia vss cap_cmim w=25u l=25u
xcia_3 ia vss cap_cmim w=25u l=25u
xcia_4 ia vss cap_cmim w=25u l=25u
xcia_5 ia vss cap_cmim w=25u l=25u
xcia_6 ia vss cap_cmim w=25u l=25u
xcib_1 ib vss cap_cmim w=25u l=25u ; matches xcia
xcib_2 ib vss cap_cmim w=25u l=25u
xcib_3 ib vss cap_cmim w=25u l=25u
xcib_4 ib vss cap_cmim w=25u l=25u
xcib_5 ib vss cap_cmim w=25u l=25u
xcib_6 ib vss cap_cmim w=25u l=25u

* CONVERTERS
* Each integrator node sets an nMOS current, cascoded from von so that its drain does not follow
* the supply, mirrored by pMOS with a cascoded copy into the trim diode.
xmconvert_a_1 converter_da pa converter_sa vss sg13_lv_nmos w=7u l=0.13u ng=1 ; short, for its threshold: the pull-downs keep their VDS at ff_hot
xmconvert_a_2 converter_da pa converter_sa vss sg13_lv_nmos w=7u l=0.13u ng=1
xrdega converter_sa vss vss rppd w=2u l=7.7u ; 1 kohm, which evens the loop gain from dark to 1 mA
xmconvert_cascode_a_1 converter_a von converter_da vss sg13_lv_nmos w=10u l=0.5u ng=1 ; from von, a level referred to vss
xmconvert_cascode_a_2 converter_a von converter_da vss sg13_lv_nmos w=10u l=0.5u ng=1
xmconvert_diode_a_1 converter_a converter_a vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; 25 uA at full range, a fortieth of the trim current; wide, so the cascode below keeps its VDS at ss_cold
xmconvert_diode_a_2 converter_a converter_a vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmconvert_diode_a_3 converter_a converter_a vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmconvert_diode_a_4 converter_a converter_a vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmconvert_decap_a vdd converter_a vdd vdd sg13_lv_pmos w=10u l=10u ng=1 ; to vdd, so the mirror gate rides on the supply
xmconvert_copy_a_1 feed_a converter_a vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; as the diode, one to one
xmconvert_copy_a_2 feed_a converter_a vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmconvert_copy_a_3 feed_a converter_a vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmconvert_copy_a_4 feed_a converter_a vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmfeed_cascode_a_1 ga pcas feed_a vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; holds the copy VSD as vdd moves
xmfeed_cascode_a_2 ga pcas feed_a vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmfeed_cascode_a_3 ga pcas feed_a vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmfeed_cascode_a_4 ga pcas feed_a vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmgate_a ga ga gate_sa vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; a quarter of a trim finger
xrgate_dega gate_sa gate_ra vss rppd w=2u l=24.4u ; forty times the trim degeneration
xmgate_switch_a gate_ra von vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; a quarter of a switch finger
xrbleeda_1 ga bleeda_1 vss rppd w=1u l=25u ; about 26 kohm, so the converter keeps 5 uA or more at dark
xrbleeda_2 bleeda_1 bleeda_2 vss rppd w=1u l=25u
xrbleeda_3 bleeda_2 bleeda_3 vss rppd w=1u l=25u
xrbleeda_4 bleeda_3 vss vss rppd w=1u l=25u

xmconvert_b_1 converter_db pb converter_sb vss sg13_lv_nmos w=7u l=0.13u ng=1 ; matches xmconvert_a
xmconvert_b_2 converter_db pb converter_sb vss sg13_lv_nmos w=7u l=0.13u ng=1
xrdegb converter_sb vss vss rppd w=2u l=7.7u
xmconvert_cascode_b_1 converter_b von converter_db vss sg13_lv_nmos w=10u l=0.5u ng=1
xmconvert_cascode_b_2 converter_b von converter_db vss sg13_lv_nmos w=10u l=0.5u ng=1
xmconvert_diode_b_1 converter_b converter_b vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmconvert_diode_b_2 converter_b converter_b vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmconvert_diode_b_3 converter_b converter_b vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmconvert_diode_b_4 converter_b converter_b vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmconvert_decap_b vdd converter_b vdd vdd sg13_lv_pmos w=10u l=10u ng=1
xmconvert_copy_b_1 feed_b converter_b vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmconvert_copy_b_2 feed_b converter_b vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmconvert_copy_b_3 feed_b converter_b vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmconvert_copy_b_4 feed_b converter_b vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmfeed_cascode_b_1 gb pcas feed_b vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmfeed_cascode_b_2 gb pcas feed_b vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmfeed_cascode_b_3 gb pcas feed_b vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmfeed_cascode_b_4 gb pcas feed_b vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmgate_b gb gb gate_sb vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xrgate_degb gate_sb gate_rb vss rppd w=2u l=24.4u
xmgate_switch_b gate_rb von vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xrbleedb_1 gb bleedb_1 vss rppd w=1u l=25u ; matches xrbleeda
xrbleedb_2 bleedb_1 bleedb_2 vss rppd w=1u l=25u
xrbleedb_3 bleedb_2 bleedb_3 vss rppd w=1u l=25u
xrbleedb_4 bleedb_3 vss vss rppd w=1u l=25u

* CASCODE LEVELS
xmlevel_feed nlevel pocl vdd vdd sg13_lv_pmos w=2u l=10u ng=1 ; one unit
xmlevel_diode nlevel nlevel vss vss sg13_lv_nmos w=1u l=10u ng=1 ; long, a gate line for the small sinks below
xmvon_feed von pocl vdd vdd sg13_lv_pmos w=4u l=10u ng=1 ; two units
xmvon_upper von von von_mid vss sg13_lv_nmos w=2u l=10u ng=1 ; two VGS, about 0.8 V
xmvon_lower von_mid von_mid vss vss sg13_lv_nmos w=2u l=10u ng=1
xmvon_decap_1 vss von vss vss sg13_lv_nmos w=10u l=10u ng=1 ; corner near 100 kHz, since the units' VSG still follows the supply by a few mV/V
xmvon_decap_2 vss von vss vss sg13_lv_nmos w=10u l=10u ng=1
xmvon_decap_3 vss von vss vss sg13_lv_nmos w=10u l=10u ng=1
xmvon_decap_4 vss von vss vss sg13_lv_nmos w=10u l=10u ng=1
xmpcas_sink pcas nlevel vss vss sg13_lv_nmos w=1u l=10u ng=1 ; one unit into the pcas diode
xmpcas_diode pcas pcas vdd vdd sg13_lv_pmos w=1u l=28u ng=1 ; a VSG of about 0.7 V, over the copy's VSD and the cascode's VSG
xmpcas_decap vdd pcas vdd vdd sg13_lv_pmos w=10u l=5u ng=1 ; to vdd, so pcas rides on the supply

* GATE LOW-PASS
* Each trim gate sits behind a low-pass of a few MHz, so that the feed's noise and the supply's
* capacitive path stay out of the band.
xrgatea ga gta vss rppd w=1u l=30u ; about 7.8 kohm, a pole of a few MHz with the gate capacitors and the diode behind it
xmgate_cap_a_1 vss gta vss vss sg13_lv_nmos w=10u l=8u ng=1 ; long, so it stays inverted down to the idle gate
xmgate_cap_a_2 vss gta vss vss sg13_lv_nmos w=10u l=8u ng=1
xmgate_cap_a_3 vss gta vss vss sg13_lv_nmos w=10u l=8u ng=1
xrgateb gb gtb vss rppd w=1u l=30u
xmgate_cap_b_1 vss gtb vss vss sg13_lv_nmos w=10u l=8u ng=1
xmgate_cap_b_2 vss gtb vss vss sg13_lv_nmos w=10u l=8u ng=1
xmgate_cap_b_3 vss gtb vss vss sg13_lv_nmos w=10u l=8u ng=1

* LOWER-GATE SELECTOR
* Of ga and gb only the lower conducts against vq, so the common-mode
* feedback holds the idle trim sink at the replica's current.
xmselect_tail ctail pocl vdd vdd sg13_lv_pmos w=1u l=20u ng=1 ; twice xmtail, for a common-mode loop fast against the pull-downs' gates
xmselect_a vss ga ctail vdd sg13_lv_pmos w=2u l=4u ng=1 ; small, since its n-well couples the supply into ga
xmselect_b vss gb ctail vdd sg13_lv_pmos w=2u l=4u ng=1
xmselect_q dq vq ctail vdd sg13_lv_pmos w=2u l=4u ng=1
xmselect_diode dq dq vss vss sg13_lv_nmos w=3u l=15u ng=1 ; twice each pull-down on twice the pair's tail, so each sinks half that tail at balance and the whole at most
xmpull_a ia dq vss vss sg13_lv_nmos w=1.5u l=15u ng=1 ; long, so ia and ib apart move their currents little, and small, for a fast common-mode loop
xmpull_b ib dq vss vss sg13_lv_nmos w=1.5u l=15u ng=1

* QUIESCENT REPLICA
xmq_feed vq pocl vdd vdd sg13_lv_pmos w=1u l=40u ng=1 ; an eighth of a unit, so the idle trim current and its mismatch stay small
xmq_replica vq vq q_source vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; as xmgate_a
xrq_deg q_source q_return vss rppd w=2u l=24.4u ; as xrgate_dega
xmq_switch q_return von vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; as xmgate_switch_a

* TRIM SINKS
xmtrima_1 ina gta tsa vss sg13_lv_nmos w=10u l=0.13u ng=1 ; short, for its high threshold: the idle gate stays above the integrator's sinks
xmtrima_2 ina gta tsa vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrima_3 ina gta tsa vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrima_4 ina gta tsa vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrima_5 ina gta tsa vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrima_6 ina gta tsa vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrima_7 ina gta tsa vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrima_8 ina gta tsa vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrima_9 ina gta tsa vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrima_10 ina gta tsa vss sg13_lv_nmos w=10u l=0.13u ng=1
xrtrima tsa tra vss rppd w=10u l=2.8u ; 80 ohm, 80 mV at 1 mA, over 2kT/q at 105 C
xmtrimb_1 inb gtb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1 ; matches xmtrima
xmtrimb_2 inb gtb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrimb_3 inb gtb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrimb_4 inb gtb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrimb_5 inb gtb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrimb_6 inb gtb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrimb_7 inb gtb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrimb_8 inb gtb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrimb_9 inb gtb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrimb_10 inb gtb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1
xrtrimb tsb trb vss rppd w=10u l=2.8u

* TRIM SWITCHES
* Gates on von, a level that does not follow the supply, so the switches' resistance does not either
xmswitcha_1 tra von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitcha_2 tra von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitcha_3 tra von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitcha_4 tra von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitcha_5 tra von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitcha_6 tra von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitcha_7 tra von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitcha_8 tra von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitcha_9 tra von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitcha_10 tra von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitchb_1 trb von vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ; matches xmswitcha
xmswitchb_2 trb von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitchb_3 trb von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitchb_4 trb von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitchb_5 trb von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitchb_6 trb von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitchb_7 trb von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitchb_8 trb von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitchb_9 trb von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitchb_10 trb von vss vss sg13_lv_nmos w=10u l=0.13u ng=1

* START-UP
* While a converter carries under about a microampere, its sense copy loses to the sink and the
* aid feeds its integrator node, so the loop does not wait on the pair's 35 nA after the ramp.
xmstart_feed start_source pocl vdd vdd sg13_lv_pmos w=2u l=10u ng=1 ; one unit, about 50 mV/us into C_i
xmstart_sense_a start_a converter_a vdd vdd sg13_lv_pmos w=5u l=0.3u ng=1 ; an eighth of the converter diode
xmstart_sink_a start_a nlevel vss vss sg13_lv_nmos w=0.5u l=10u ng=1 ; about half a unit
xmstart_a ia start_a start_source vdd sg13_lv_pmos w=1u l=1u ng=1 ; small, since it leaks into ia once off
xmstart_sense_b start_b converter_b vdd vdd sg13_lv_pmos w=5u l=0.3u ng=1
xmstart_sink_b start_b nlevel vss vss sg13_lv_nmos w=0.5u l=10u ng=1
xmstart_b ib start_b start_source vdd sg13_lv_pmos w=1u l=1u ng=1

* MONITOR
* imon sources the difference of the two trim currents over ten, whichever
* input carries the light, so the idle current drops out.
xmcascode_feed_a cascode_a pocl vdd vdd sg13_lv_pmos w=16u l=10u ng=1 ; about eight bias units
xmcascode_level_a cascode_a cascode_a ina vss sg13_lv_nmos w=10u l=0.13u ng=1 ; wide, so the copies' drains sit near the input level from 25 to 250 uA of light
xmcascode_feed_b cascode_b pocl vdd vdd sg13_lv_pmos w=16u l=10u ng=1
xmcascode_level_b cascode_b cascode_b inb vss sg13_lv_nmos w=10u l=0.13u ng=1
xmcopy_a1 copy_ca1 gta copy_sa1 vss sg13_lv_nmos w=10u l=0.13u ng=1 ; one trim finger, a tenth
xrcopy_a1 copy_sa1 copy_ra1 vss rppd w=2u l=6u ; ten times the trim degeneration
xmcopy_switch_a1 copy_ra1 von vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ; one switch finger
xmcopy_cascode_a1 copy_pa cascode_a copy_ca1 vss sg13_lv_nmos w=40u l=0.13u ng=1 ; holds the copy near the input level
xmcopy_a2 copy_ca2 gta copy_sa2 vss sg13_lv_nmos w=10u l=0.13u ng=1
xrcopy_a2 copy_sa2 copy_ra2 vss rppd w=2u l=6u
xmcopy_switch_a2 copy_ra2 von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmcopy_cascode_a2 excess_a cascode_a copy_ca2 vss sg13_lv_nmos w=40u l=0.13u ng=1
xmcopy_b1 copy_cb1 gtb copy_sb1 vss sg13_lv_nmos w=10u l=0.13u ng=1 ; matches xmcopy_a1
xrcopy_b1 copy_sb1 copy_rb1 vss rppd w=2u l=6u
xmcopy_switch_b1 copy_rb1 von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmcopy_cascode_b1 copy_pb cascode_b copy_cb1 vss sg13_lv_nmos w=40u l=0.13u ng=1
xmcopy_b2 copy_cb2 gtb copy_sb2 vss sg13_lv_nmos w=10u l=0.13u ng=1
xrcopy_b2 copy_sb2 copy_rb2 vss rppd w=2u l=6u
xmcopy_switch_b2 copy_rb2 von vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmcopy_cascode_b2 excess_b cascode_b copy_cb2 vss sg13_lv_nmos w=40u l=0.13u ng=1
xmcopy_diode_a_1 copy_pa copy_pa vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; two fingers, 50 uA each at 1 mA
xmcopy_diode_a_2 copy_pa copy_pa vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmcopy_mirror_a_1 excess_b copy_pa vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; takes a share out of the other excess
xmcopy_mirror_a_2 excess_b copy_pa vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmcopy_diode_b_1 copy_pb copy_pb vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; matches xmcopy_diode_a
xmcopy_diode_b_2 copy_pb copy_pb vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmcopy_mirror_b_1 excess_a copy_pb vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmcopy_mirror_b_2 excess_a copy_pb vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmexcess_diode_a_1 excess_a excess_a vdd vdd sg13_lv_pmos w=10u l=2u ng=1 ; long, so imon follows the diode at any output level
xmexcess_diode_a_2 excess_a excess_a vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmexcess_diode_a_3 excess_a excess_a vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmexcess_diode_a_4 excess_a excess_a vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmexcess_out_a_1 imon excess_a vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmexcess_out_a_2 imon excess_a vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmexcess_out_a_3 imon excess_a vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmexcess_out_a_4 imon excess_a vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmexcess_diode_b_1 excess_b excess_b vdd vdd sg13_lv_pmos w=10u l=2u ng=1 ; matches xmexcess_diode_a
xmexcess_diode_b_2 excess_b excess_b vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmexcess_diode_b_3 excess_b excess_b vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmexcess_diode_b_4 excess_b excess_b vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmexcess_out_b_1 imon excess_b vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmexcess_out_b_2 imon excess_b vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmexcess_out_b_3 imon excess_b vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmexcess_out_b_4 imon excess_b vdd vdd sg13_lv_pmos w=10u l=2u ng=1

* ENABLE
xmenable_invp enable_n ocl_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmenable_invn enable_n ocl_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmenable_shortn ia enable_n ib vss sg13_lv_nmos w=2u l=0.13u ng=1 ; low ocl_en puts both sinks at the idle current
xmenable_shortp ia ocl_en ib vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmenable_gates gta enable_n gtb vss sg13_lv_nmos w=10u l=0.5u ng=1 ; one gate for both trim sinks, so their idle currents match as a pair; long, for its lower threshold over the gate level
.ends tia_ocl

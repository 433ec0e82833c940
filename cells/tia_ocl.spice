.subckt tia_ocl vdd vss outa outb ina inb ocl_en imon pocl

* SENSE LOW-PASS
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
xmsense_capa vdd sa vdd vdd sg13_lv_pmos w=8u l=5u ng=1 ; about 0.32 pF, the sense pole near 10 MHz; inverted at any output level
xmsense_capb vdd sb vdd vdd sg13_lv_pmos w=8u l=5u ng=1

* INTEGRATOR
* The pair drives the integrator nodes directly, so no mirror pole sits in
* the loop near 1 MHz.
xmtail tail pocl vdd vdd sg13_lv_pmos w=1u l=40u ng=1 ; an eighth of a unit or so, which sets the integrator's gm
xmia ia sa tail vdd sg13_lv_pmos w=10u l=4u ng=1 ; weak inversion, 40 um2 for the offset with the loop on
xmib ib sb tail vdd sg13_lv_pmos w=10u l=4u ng=1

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
* Each integrator node sets an nMOS current, mirrored into one trim finger
* wired as a diode, so the trim gate follows without a mirror pole.
xmconvert_a_1 converter_a ia converter_sa vss sg13_lv_nmos w=10u l=0.13u ng=1 ; short, for its threshold: ia stays above the pull-downs' VDsat at ff_hot
xmconvert_a_2 converter_a ia converter_sa vss sg13_lv_nmos w=10u l=0.13u ng=1
xmconvert_a_3 converter_a ia converter_sa vss sg13_lv_nmos w=10u l=0.13u ng=1
xmconvert_a_4 converter_a ia converter_sa vss sg13_lv_nmos w=10u l=0.13u ng=1
xrdega converter_sa vss vss rppd w=2u l=7.7u ; 1 kohm, which evens the loop gain from dark to 1 mA
xmconvert_diode_a_1 converter_a converter_a vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; 50 uA at full range, a twentieth of the trim current
xmconvert_diode_a_2 converter_a converter_a vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmconvert_decap_a vdd converter_a vdd vdd sg13_lv_pmos w=10u l=10u ng=1 ; to vdd, so supply ripple does not reach the trim current through the mirror's gate
xmconvert_copy_a_1 ga converter_a vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmconvert_copy_a_2 ga converter_a vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmgate_a ga ga gate_sa vss sg13_lv_nmos w=5u l=0.13u ng=1 ; half a trim finger
xmgate_switch_a gate_sa vdd vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ; half a switch finger
xrbleeda_1 ga bleeda_1 vss rppd w=1u l=25u ; about 26 kohm, so the converter keeps 5 uA or more at dark
xrbleeda_2 bleeda_1 bleeda_2 vss rppd w=1u l=25u
xrbleeda_3 bleeda_2 bleeda_3 vss rppd w=1u l=25u
xrbleeda_4 bleeda_3 vss vss rppd w=1u l=25u
xmconvert_b_1 converter_b ib converter_sb vss sg13_lv_nmos w=10u l=0.13u ng=1 ; matches xmconvert_a
xmconvert_b_2 converter_b ib converter_sb vss sg13_lv_nmos w=10u l=0.13u ng=1
xmconvert_b_3 converter_b ib converter_sb vss sg13_lv_nmos w=10u l=0.13u ng=1
xmconvert_b_4 converter_b ib converter_sb vss sg13_lv_nmos w=10u l=0.13u ng=1
xrdegb converter_sb vss vss rppd w=2u l=7.7u
xmconvert_diode_b_1 converter_b converter_b vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmconvert_diode_b_2 converter_b converter_b vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmconvert_decap_b vdd converter_b vdd vdd sg13_lv_pmos w=10u l=10u ng=1
xmconvert_copy_b_1 gb converter_b vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmconvert_copy_b_2 gb converter_b vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmgate_b gb gb gate_sb vss sg13_lv_nmos w=5u l=0.13u ng=1
xmgate_switch_b gate_sb vdd vss vss sg13_lv_nmos w=5u l=0.13u ng=1
xrbleedb_1 gb bleedb_1 vss rppd w=1u l=25u ; matches xrbleeda
xrbleedb_2 bleedb_1 bleedb_2 vss rppd w=1u l=25u
xrbleedb_3 bleedb_2 bleedb_3 vss rppd w=1u l=25u
xrbleedb_4 bleedb_3 vss vss rppd w=1u l=25u

* LOWER-GATE SELECTOR
* Of ga and gb only the lower conducts against vq, so the common-mode
* feedback holds the idle trim sink at the replica's current.
xmselect_tail ctail pocl vdd vdd sg13_lv_pmos w=1u l=40u ng=1 ; as xmtail
xmselect_a vss ga ctail vdd sg13_lv_pmos w=10u l=4u ng=1
xmselect_b vss gb ctail vdd sg13_lv_pmos w=10u l=4u ng=1
xmselect_q dq vq ctail vdd sg13_lv_pmos w=10u l=4u ng=1
xmselect_diode dq dq vss vss sg13_lv_nmos w=1u l=10u ng=1 ; as each pull-down, so each sinks half the pair's tail at balance and the whole at most
xmpull_a ia dq vss vss sg13_lv_nmos w=1u l=10u ng=1 ; long, so ia and ib apart move their currents little, and small, for a fast common-mode loop
xmpull_b ib dq vss vss sg13_lv_nmos w=1u l=10u ng=1

* QUIESCENT REPLICA
xmq_feed vq pocl vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ; about half a unit, small for the idle current's mismatch yet high enough for the pull-downs at ff_hot
xmq_replica vq vq q_source vss sg13_lv_nmos w=5u l=0.13u ng=1 ; as xmgate_a
xmq_switch q_source vdd vss vss sg13_lv_nmos w=5u l=0.13u ng=1

* TRIM SINKS
xmtrima_1 ina ga tsa vss sg13_lv_nmos w=10u l=0.13u ng=1 ; short, for its high threshold: the idle gate stays above the integrator's sinks
xmtrima_2 ina ga tsa vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrima_3 ina ga tsa vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrima_4 ina ga tsa vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrima_5 ina ga tsa vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrima_6 ina ga tsa vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrima_7 ina ga tsa vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrima_8 ina ga tsa vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrima_9 ina ga tsa vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrima_10 ina ga tsa vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrimb_1 inb gb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1 ; matches xmtrima
xmtrimb_2 inb gb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrimb_3 inb gb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrimb_4 inb gb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrimb_5 inb gb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrimb_6 inb gb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrimb_7 inb gb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrimb_8 inb gb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrimb_9 inb gb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1
xmtrimb_10 inb gb tsb vss sg13_lv_nmos w=10u l=0.13u ng=1

* TRIM SWITCHES
* Held on until power-down drives them, 9 mV at 1 mA and ss_hot
xmswitcha_1 tsa vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitcha_2 tsa vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitcha_3 tsa vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitcha_4 tsa vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitcha_5 tsa vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitcha_6 tsa vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitcha_7 tsa vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitcha_8 tsa vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitcha_9 tsa vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitcha_10 tsa vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitchb_1 tsb vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ; matches xmswitcha
xmswitchb_2 tsb vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitchb_3 tsb vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitchb_4 tsb vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitchb_5 tsb vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitchb_6 tsb vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitchb_7 tsb vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitchb_8 tsb vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitchb_9 tsb vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmswitchb_10 tsb vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1

* MONITOR
* imon sources the difference of the two trim currents over ten, whichever
* input carries the light, so the idle current drops out.
xmcascode_feed_a cascode_a pocl vdd vdd sg13_lv_pmos w=16u l=10u ng=1 ; about eight bias units
xmcascode_level_a cascode_a cascode_a ina vss sg13_lv_nmos w=5u l=0.13u ng=1 ; a cascode's width, so the copies sit at the input level near 20 uA of light
xmcascode_feed_b cascode_b pocl vdd vdd sg13_lv_pmos w=16u l=10u ng=1
xmcascode_level_b cascode_b cascode_b inb vss sg13_lv_nmos w=5u l=0.13u ng=1
xmcopy_a1 copy_ca1 ga copy_sa1 vss sg13_lv_nmos w=10u l=0.13u ng=1 ; one trim finger, a tenth
xmcopy_switch_a1 copy_sa1 vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ; one switch finger
xmcopy_cascode_a1 copy_pa cascode_a copy_ca1 vss sg13_lv_nmos w=20u l=0.13u ng=1 ; holds the copy near the input level, since the short copies run high in weak inversion at 0.7 V
xmcopy_a2 copy_ca2 ga copy_sa2 vss sg13_lv_nmos w=10u l=0.13u ng=1
xmcopy_switch_a2 copy_sa2 vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmcopy_cascode_a2 excess_a cascode_a copy_ca2 vss sg13_lv_nmos w=20u l=0.13u ng=1
xmcopy_b1 copy_cb1 gb copy_sb1 vss sg13_lv_nmos w=10u l=0.13u ng=1 ; matches xmcopy_a1
xmcopy_switch_b1 copy_sb1 vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmcopy_cascode_b1 copy_pb cascode_b copy_cb1 vss sg13_lv_nmos w=20u l=0.13u ng=1
xmcopy_b2 copy_cb2 gb copy_sb2 vss sg13_lv_nmos w=10u l=0.13u ng=1
xmcopy_switch_b2 copy_sb2 vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xmcopy_cascode_b2 excess_b cascode_b copy_cb2 vss sg13_lv_nmos w=20u l=0.13u ng=1
xmcopy_diode_a_1 copy_pa copy_pa vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; two fingers, 50 uA each at 1 mA
xmcopy_diode_a_2 copy_pa copy_pa vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmcopy_mirror_a_1 excess_b copy_pa vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; takes a's share out of b's excess
xmcopy_mirror_a_2 excess_b copy_pa vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmcopy_diode_b_1 copy_pb copy_pb vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 ; matches xmcopy_diode_a
xmcopy_diode_b_2 copy_pb copy_pb vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmcopy_mirror_b_1 excess_a copy_pb vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmcopy_mirror_b_2 excess_a copy_pb vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xmexcess_diode_a_1 excess_a excess_a vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ; long, so imon follows the diode at any output level
xmexcess_diode_a_2 excess_a excess_a vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xmexcess_diode_a_3 excess_a excess_a vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xmexcess_diode_a_4 excess_a excess_a vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xmexcess_out_a_1 imon excess_a vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xmexcess_out_a_2 imon excess_a vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xmexcess_out_a_3 imon excess_a vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xmexcess_out_a_4 imon excess_a vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xmexcess_diode_b_1 excess_b excess_b vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ; matches xmexcess_diode_a
xmexcess_diode_b_2 excess_b excess_b vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xmexcess_diode_b_3 excess_b excess_b vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xmexcess_diode_b_4 excess_b excess_b vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xmexcess_out_b_1 imon excess_b vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xmexcess_out_b_2 imon excess_b vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xmexcess_out_b_3 imon excess_b vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xmexcess_out_b_4 imon excess_b vdd vdd sg13_lv_pmos w=10u l=1u ng=1

* ENABLE
xmenable_invp enable_n ocl_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmenable_invn enable_n ocl_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmenable_shortn ia enable_n ib vss sg13_lv_nmos w=2u l=0.13u ng=1 ; low ocl_en puts both sinks at the idle current
xmenable_shortp ia ocl_en ib vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends tia_ocl

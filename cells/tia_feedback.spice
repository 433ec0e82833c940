.subckt tia_feedback ina inb fba fbb vss

* FEEDBACK RESISTORS
xrfa_1 fba rfa_1 vss rppd w=2u l=2.9u ; about 820 ohm in 4 series by 2 parallel, so the transimpedance holds 61 dBOhm at ff_hot with bcs passives
xrfa_2 rfa_1 rfa_2 vss rppd w=2u l=2.9u
xrfa_3 rfa_2 rfa_3 vss rppd w=2u l=2.9u
xrfa_4 rfa_3 ina vss rppd w=2u l=2.9u
xrfa_5 fba rfa_5 vss rppd w=2u l=2.9u
xrfa_6 rfa_5 rfa_6 vss rppd w=2u l=2.9u
xrfa_7 rfa_6 rfa_7 vss rppd w=2u l=2.9u
xrfa_8 rfa_7 ina vss rppd w=2u l=2.9u
xrfb_1 fbb rfb_1 vss rppd w=2u l=2.9u ; matches xrfa
xrfb_2 rfb_1 rfb_2 vss rppd w=2u l=2.9u
xrfb_3 rfb_2 rfb_3 vss rppd w=2u l=2.9u
xrfb_4 rfb_3 inb vss rppd w=2u l=2.9u
xrfb_5 fbb rfb_5 vss rppd w=2u l=2.9u
xrfb_6 rfb_5 rfb_6 vss rppd w=2u l=2.9u
xrfb_7 rfb_6 rfb_7 vss rppd w=2u l=2.9u
xrfb_8 rfb_7 inb vss rppd w=2u l=2.9u

* PHANTOM-ZERO CAPACITORS
xcfa fba ina cap_cmim w=8u l=8u ; about 100 fF, the phantom zero that sets the differential margin
xcfb fbb inb cap_cmim w=8u l=8u ; matches xcfa
.ends tia_feedback

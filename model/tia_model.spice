.subckt tia_model vdd vss iref ina inb outa outb fba fbb ocl_en imon
nsupply vdd vss iref tia_supply_par
ninput ina inb x1a x1b vss tia_input_par
ngain x1a x1b x2a x2b vss tia_gain_par
nfollower x2a x2b outa outb vss tia_follower_par
nfeedback fba fbb ina inb vss tia_feedback_par
nocl outa outb ina inb ia ib ocl_en imon vdd vss tia_ocl_par
.ends tia_model

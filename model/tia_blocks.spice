* BLOCK FIXTURES
* The blocks of the behavioural model with the ports of the transistor
* fixtures in benches/model_blocks.inc, the gain stage loaded by the
* follower as there. Their wire loads are in the parameters, and they draw
* no supply current.
.subckt block_input vdd_bias vdd_block vdd_load iref ina inb x1a x1b
nsupply vdd_bias 0 iref tia_supply_par
ninput ina inb x1a x1b 0 tia_input_par
.ends block_input

.subckt block_gain vdd_bias vdd_block vdd_load x1a x1b x2a x2b outa outb
ngain x1a x1b x2a x2b 0 tia_gain_par
nfollower x2a x2b outa outb 0 tia_follower_par
.ends block_gain

.subckt block_follower vdd_bias vdd_block vdd_load x2a x2b outa outb
nfollower x2a x2b outa outb 0 tia_follower_par
.ends block_follower

.subckt block_feedback fba fbb ina inb
nfeedback fba fbb ina inb 0 tia_feedback_par
.ends block_feedback

.subckt block_ocl vdd_bias vdd_block outa outb ina inb ia ib ocl_en imon
nocl outa outb ina inb ia ib ocl_en imon vdd_block 0 tia_ocl_par
.ends block_ocl

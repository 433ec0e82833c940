* BLOCK FIXTURES
* Each block on transistors with its bias, loaded by its next stage, with the
* wire loads of tia_wired. model/tia_blocks.spice has the same subcircuits on
* the behavioural model. Supplies come in apart (bias, the block, its load) so
* that a deck can read each one's current.
.include benches/wire_loads.inc

.subckt block_input vdd_bias vdd_block vdd_load iref ina inb x1a x1b
xbias vdd_bias 0 iref vggl vcas nsink psrc pbleed nfol pocl tia_bias
xinput vdd_block 0 ina inb x1a x1b vggl nsink psrc tia_input
xgain vdd_load 0 x1a x1b x2a x2b vcas pbleed tia_gain
xcwa ina 0 cparasitic c={cw_in}
xcwb inb 0 cparasitic c={cw_in}
xcx1a x1a 0 cparasitic c={cw_x1}
xcx1b x1b 0 cparasitic c={cw_x1}
.ends block_input

.subckt block_gain vdd_bias vdd_block vdd_load x1a x1b x2a x2b outa outb
iref vdd_bias iref 100u
xbias vdd_bias 0 iref vggl vcas nsink psrc pbleed nfol pocl tia_bias
xgain vdd_block 0 x1a x1b x2a x2b vcas pbleed tia_gain
xfollower vdd_load 0 x2a x2b outa outb nfol tia_follower
xcx2a x2a 0 cparasitic c={cw_x2a}
xcx2b x2b 0 cparasitic c={cw_x2b}
xcoa outa 0 cparasitic c={cw_outa}
xcob outb 0 cparasitic c={cw_outb}
.ends block_gain

.subckt block_follower vdd_bias vdd_block vdd_load x2a x2b outa outb
iref vdd_bias iref 100u
xbias vdd_bias 0 iref vggl vcas nsink psrc pbleed nfol pocl tia_bias
xfollower vdd_block 0 x2a x2b outa outb nfol tia_follower
xcoa outa 0 cparasitic c={cw_outa}
xcob outb 0 cparasitic c={cw_outb}
.ends block_follower

.subckt block_feedback fba fbb ina inb
xfeedback ina inb fba fbb 0 tia_feedback
.ends block_feedback

* The offset loop's integrator nodes ia and ib are brought out as pins, so
* that a deck can hold them; model/bench.py writes tia_ocl_open, a copy of
* the netlist's tia_ocl with the two pins added.
.subckt block_ocl vdd_bias vdd_block outa outb ina inb ia ib ocl_en imon
iref vdd_bias iref 100u
xbias vdd_bias 0 iref vggl vcas nsink psrc pbleed nfol pocl tia_bias
xocl vdd_block 0 outa outb ina inb ocl_en imon pocl ia ib tia_ocl_open
.ends block_ocl

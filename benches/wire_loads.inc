* WIRE LOADS
* Wire loads of the drawn tia, each net's whole extracted capacitance at
* commit cb0ad13 (coupling to other nets counted as to ground). ngspice can't
* load a subcircuit's inner net from outside, so tia_wired wires the blocks as
* tia does, and the block fixtures of the model take the same values.
.param cw_in=117f cw_x1=110f cw_x2a=52f cw_x2b=53f cw_outa=75f cw_outb=74f

.subckt tia_wired vdd vss iref ina inb outa outb fba fbb ocl_en imon
xbias vdd vss iref vggl vcas nsink psrc pbleed nfol pocl tia_bias
xinput vdd vss ina inb x1a x1b vggl nsink psrc tia_input
xgain vdd vss x1a x1b x2a x2b vcas pbleed tia_gain
xfollower vdd vss x2a x2b outa outb nfol tia_follower
xfeedback ina inb fba fbb vss tia_feedback
xocl vdd vss outa outb ina inb ocl_en imon pocl tia_ocl

xcwa ina vss cparasitic c={cw_in}
xcwb inb vss cparasitic c={cw_in}
xcx1a x1a vss cparasitic c={cw_x1}
xcx1b x1b vss cparasitic c={cw_x1}
xcx2a x2a vss cparasitic c={cw_x2a}
xcx2b x2b vss cparasitic c={cw_x2b}
xcoa outa vss cparasitic c={cw_outa}
xcob outb vss cparasitic c={cw_outb}
.ends tia_wired

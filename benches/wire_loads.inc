* WIRE LOADS
* Wire loads of the drawn tia, each net's whole extracted capacitance at
* commit cb0ad13 (coupling to other nets counted as to ground). ngspice can't
* load a subcircuit's inner net from outside, so tia_wired wires the blocks as
* tia_amp does, with tia_feedback and the loads beside them.
.subckt tia_wired vdd vss iref ina inb outa outb
xbias vdd vss iref vggl vcas nsink psrc pbleed nfol tia_bias
xinput vdd vss ina inb x1a x1b vggl nsink psrc tia_input
xgain vdd vss x1a x1b x2a x2b vcas pbleed tia_gain
xfollower vdd vss x2a x2b outa outb nfol tia_follower
xfeedback ina inb outa outb vss tia_feedback

xcwa ina vss cparasitic c=117f
xcwb inb vss cparasitic c=117f
xcx1a x1a vss cparasitic c=110f
xcx1b x1b vss cparasitic c=110f
xcx2a x2a vss cparasitic c=52f
xcx2b x2b vss cparasitic c=53f
xcoa outa vss cparasitic c=75f
xcob outb vss cparasitic c=74f
.ends tia_wired

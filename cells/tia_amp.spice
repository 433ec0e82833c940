.subckt tia_amp vdd vss iref ina inb outa outb pocl
xbias vdd vss iref vggl vcas nsink psrc pbleed nfol pocl tia_bias
xinput vdd vss ina inb x1a x1b vggl nsink psrc tia_input
xgain vdd vss x1a x1b x2a x2b vcas pbleed tia_gain
xfollower vdd vss x2a x2b outa outb nfol tia_follower
.ends tia_amp

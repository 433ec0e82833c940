.subckt pair vdd vss in out
xhalf vdd vss in mid half
xload mid out vss rppd w=2u l=4u
.ends pair

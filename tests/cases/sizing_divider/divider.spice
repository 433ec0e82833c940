.subckt divider vdd vss mid
xrtop vdd mid vss rppd w=2u l=10u
xrbottom_1 mid bottom_1 vss rppd w=2u l=10u
xrbottom_2 bottom_1 vss vss rppd w=2u l=10u
.ends divider

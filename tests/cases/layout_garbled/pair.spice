.subckt pair vdd vss in out
xm1_1 out in vss vss sg13_lv_nmoss w=10u l=0.3u ng=1
.ends pair

.subckt top vdd vss out
xleft vdd vss out mid demo
xright vdd vss mid vss demo
.ends top

* FOLLOWER LOADS
* The harness's loads and tia_feedback, whose input end is held at the input
* level, as the input stage holds it within the loop.
rla outa vret 250
rlb outb vret 250
cla outa vret 100f
clb outb vret 100f
vret vret 0 {vout_dc}
xfeedback_load outa outb in_level in_level block_feedback
vin_level in_level 0 {vin_dc}

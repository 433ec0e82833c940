* tia_feedback alone: two-port admittance between the feedback pin and the input
.include block.inc

xblock fba fbb ina inb block_feedback
vfba fba 0 dc {vout_dc} ac 1
vfbb fbb 0 dc {vout_dc} ac 1 180
vina ina 0 dc {vin_dc} ac 0
vinb inb 0 dc {vin_dc} ac 0

.control
* FEEDBACK-PIN DRIVE
ac dec 20 1meg 10g
let from_fb_fb = -i(vfba)
let from_fb_in = -i(vina)
wrdata feedback_from_fb.txt from_fb_fb from_fb_in

* INPUT DRIVE
alter @vfba[acmag] = 0
alter @vfbb[acmag] = 0
alter @vina[acmag] = 1
alter @vinb[acmag] = 1
alter @vinb[acphase] = 180
ac dec 20 1meg 10g
let from_in_fb = -i(vfba)
let from_in_in = -i(vina)
wrdata feedback_from_in.txt from_in_fb from_in_in
.endc
.end

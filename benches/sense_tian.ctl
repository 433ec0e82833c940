* Keep a comment on the first line. When an included file starts with .control,
* ngspice strips every $ below as if it began a netlist comment.
.control
* DIFFERENTIAL LOOP AT THE SENSE PROBES
* vsensea, vsenseb run from the sense pin to the output, isensea, isenseb from
* ground into the sense pin; opposite injection on the two halves.
alter @isensea[acmag] = 0
alter @isenseb[acmag] = 0
alter @vsensea[acmag] = 1
alter @vsenseb[acmag] = 1
alter @vsenseb[acphase] = 180
ac dec 20 10 100meg
let sense_a = (v(sensea) - v(senseb)) / 2
set sense_vplot = $curplot

alter @vsensea[acmag] = 0
alter @vsenseb[acmag] = 0
alter @isensea[acmag] = 1
alter @isenseb[acmag] = 1
alter @isenseb[acphase] = 180
ac dec 20 10 100meg
let sense_b = -(i(vsensea) - i(vsenseb)) / 2

* Tian's loop gain, positive for negative feedback
let sense_t = -({$sense_vplot}.sense_a + sense_b) / (1 + {$sense_vplot}.sense_a + sense_b)
let sense_mag = mag(sense_t)
let sense_phase = 180 / pi * cph(sense_t)
meas ac sense_crossover when sense_mag=1 fall=1
meas ac sense_phase_at find sense_phase at=sense_crossover
* the phase is taken in (-360, 0], so a loop with positive feedback reads negative
let sense_wrapped = sense_phase_at - 360 * (sense_phase_at gt 0)
let sense_margin = 180 + sense_wrapped
set pm_sense = $&sense_margin
alter @isensea[acmag] = 0
alter @isenseb[acmag] = 0
alter @isenseb[acphase] = 0
alter @vsenseb[acphase] = 0
.endc

* Keep a comment on the first line. When an included file starts with .control,
* ngspice strips every $ below as if it began a netlist comment.
.control
* INPUT NOISE AT THE PRESENT LEVEL
* The noise row's definition: the output's rms over 10 MHz to 1 GHz per root
* hertz, over |Zt| at 1 MHz. Each call sets in_level_parthz.
ac lin 1 1meg 1meg
let nlev_zt = mag(v(outa) - v(outb)) / @iin[acmag]
set nlev_ac = $curplot
noise v(outa,outb) iin dec 100 10meg 1g 1
let nlev_total = onoise_total
set in_level_parthz = "none"
if length(nlev_total) eq 1
  let nlev_in = nlev_total / sqrt(990e6) / {$nlev_ac}.nlev_zt * 1e12
  set in_level_parthz = $&nlev_in
end
.endc

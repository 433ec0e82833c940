* Keep a comment on the first line. When an included file starts with .control,
* ngspice strips every $ below as if it began a netlist comment.
.control
run

* FIND THE PLOTS
* The deck holds exactly one .ac (with a point at 1 MHz) and one .noise, and
* runs no analysis of its own before this block.
let nref_ac_count = 0
let nref_noise_count = 0
set nref_ac = none
set nref_density = none
set nref_total = none
foreach nref_plot $plots
  strslice nref_prefix $nref_plot 0 2
  strcmp nref_is_ac $nref_prefix ac
  if $nref_is_ac eq 0
    set nref_ac = $nref_plot
    let nref_ac_count = nref_ac_count + 1
  end
  strslice nref_prefix $nref_plot 0 5
  strcmp nref_is_noise $nref_prefix noise
  if $nref_is_noise eq 0
    if nref_noise_count eq 0
      set nref_density = $nref_plot
    else
      set nref_total = $nref_plot
    end
    let nref_noise_count = nref_noise_count + 1
  end
end
if nref_noise_count ne 2
  echo "ERROR: noise referral needs one noise run, found $&nref_noise_count noise plots"
  quit 1
end
if nref_ac_count ne 1
  echo "ERROR: noise referral needs one ac run, found $&nref_ac_count"
  quit 1
end

* BAND
setplot $nref_density
let nref_freq = real(frequency)
let nref_n = length(nref_freq)
let nref_fstart = nref_freq[0]
let nref_fstop = nref_freq[nref_n-1]
if abs(nref_fstart/10e6 - 1) gt 1e-6
  echo "ERROR: the noise sweep starts at $&nref_fstart Hz, not 10 MHz"
  quit 1
end
if abs(nref_fstop/1e9 - 1) gt 1e-6
  echo "ERROR: the noise sweep stops at $&nref_fstop Hz, not 1 GHz"
  quit 1
end
let nref_band = nref_fstop - nref_fstart

* TRANSIMPEDANCE AT 1 MHZ
* Select the point with a mask, because a one-point sweep can't be indexed.
setplot $nref_ac
let nref_at_1meg = abs(real(frequency)/1e6 - 1) le 1e-6
if vecmax(nref_at_1meg) lt 1
  echo "ERROR: the ac run has no point at 1 MHz"
  quit 1
end
let nref_zt = vecmax(nref_at_1meg*mag(v(outa) - v(outb)))/@iin[acmag]
if nref_zt le 0
  echo "ERROR: no transimpedance at 1 MHz, iin must be driven with ac 1"
  quit 1
end

* REFERRED DENSITIES
* The noise sweep needs about 100 points per decade when the gain falls inside
* the band, because ngspice integrates the input noise about 4% high at 20.
setplot $nref_total
let nref_out = onoise_total
let nref_in = inoise_total
let in_parthz = nref_out/sqrt({$nref_density}.nref_band)/{$nref_ac}.nref_zt*1e12
let in_total_parthz = nref_in/sqrt({$nref_density}.nref_band)*1e12
echo "in_parthz = $&in_parthz"
echo "in_total_parthz = $&in_total_parthz"

* DENSITIES AT THE BAND EDGES
setplot $nref_density
let nref_spectrum = onoise_spectrum
let in_10meg_parthz = nref_spectrum[0]/{$nref_ac}.nref_zt*1e12
let in_1g_parthz = nref_spectrum[nref_n-1]/{$nref_ac}.nref_zt*1e12
echo "in_10meg_parthz = $&in_10meg_parthz"
echo "in_1g_parthz = $&in_1g_parthz"

* DENSITY CURVE
let nref_density_parthz = nref_spectrum/{$nref_ac}.nref_zt*1e12
wrdata noise_density.txt nref_density_parthz
.endc

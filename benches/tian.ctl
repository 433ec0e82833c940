* Keep a comment on the first line. When an included file starts with .control,
* ngspice strips every $ below as if it began a netlist comment.
.control
* Vectors made before the first probe run must live in const, so that the runs'
* own plots see them.
setplot const

* PROBE RUNS
* A bench names its probes vloopa, vloopb (from the feedback pin to the output)
* and iloopa, iloopb (from ground into the feedback pin), all with dc 0 ac 0.
* Equal injection on both halves gives the common-mode loop, opposite the
* differential one.
foreach tian_phase 0 180
  set tian_mode = cm
  if $tian_phase eq 180
    set tian_mode = dm
  end
  let tian_sign = cos($tian_phase*pi/180)

  alter @iloopa[acmag] = 0
  alter @iloopb[acmag] = 0
  alter @vloopa[acmag] = 1
  alter @vloopb[acmag] = 1
  alter @vloopb[acphase] = $tian_phase
  ac dec 20 1k 20g
  let tian_a = (v(fba) + tian_sign*v(fbb))/2
  set tian_vplot = $curplot

  alter @vloopa[acmag] = 0
  alter @vloopb[acmag] = 0
  alter @iloopa[acmag] = 1
  alter @iloopb[acmag] = 1
  alter @iloopb[acphase] = $tian_phase
  ac dec 20 1k 20g
  let tian_b = -(i(vloopa) + tian_sign*i(vloopb))/2

  * Tian's loop gain (Striving for small-signal stability, IEEE Circuits and
  * Devices Magazine, 2001) is Middlebrook's T = (Tv*Ti - 1)/(Tv + Ti + 2). With
  * A the feedback-pin voltage per volt of series injection and B the current
  * from the output into the feedback pin per ampere of shunt injection, it is
  * T = -(A + B)/(1 + A + B), positive for negative feedback.
  let tian_t = -({$tian_vplot}.tian_a + tian_b)/(1 + {$tian_vplot}.tian_a + tian_b)
  if $tian_phase eq 0
    set tian_plot_cm = $curplot
  else
    set tian_plot_dm = $curplot
  end
end

* MARGINS
foreach tian_phase 0 180
  set tian_mode = cm
  if $tian_phase eq 180
    set tian_mode = dm
  end
  if $tian_phase eq 0
    setplot $tian_plot_cm
  else
    setplot $tian_plot_dm
  end
  let tian_mag = mag(tian_t)
  let tian_deg = cph(tian_t)*180/pi
  let tian_freq = real(frequency)
  let tian_n = length(tian_mag)
  let tian_t0 = tian_mag[0]
  let tian_peak = vecmax(tian_mag)
  echo "t0_$tian_mode = $&tian_t0"

  * sign at the lowest frequency
  let tian_deg0 = tian_deg[0]
  if abs(tian_deg0) gt 90
    echo "ERROR: the $tian_mode loop is positive feedback at the lowest frequency (phase $&tian_deg0 deg)"
    quit 1
  end

  * gain crossover
  if tian_peak le 1
    echo "ERROR: the $tian_mode loop gain never reaches 0 dB, peak $&tian_peak"
    quit 1
  end
  if tian_t0 le 1
    echo "ERROR: the $tian_mode loop gain is below 0 dB at the lowest frequency, peak $&tian_peak"
    quit 1
  end
  * The phase margin is the least over every crossing of 0 dB, either way.
  let tian_k = 1
  let tian_crossings = 0
  let tian_pm = 1e9
  let tian_fc = 0
  while tian_k lt tian_n
    let tian_above0 = tian_mag[tian_k-1] gt 1
    let tian_above1 = tian_mag[tian_k] gt 1
    if tian_above0 ne tian_above1
      let tian_m0 = log10(tian_mag[tian_k-1])
      let tian_m1 = log10(tian_mag[tian_k])
      let tian_u = tian_m0/(tian_m0 - tian_m1)
      let tian_pm_here = 180 + tian_deg[tian_k-1] + tian_u*(tian_deg[tian_k] - tian_deg[tian_k-1])
      if tian_pm_here lt tian_pm
        let tian_pm = tian_pm_here
        let tian_f0 = log10(tian_freq[tian_k-1])
        let tian_f1 = log10(tian_freq[tian_k])
        let tian_fc = 10^(tian_f0 + tian_u*(tian_f1 - tian_f0))/1e9
      end
      let tian_crossings = tian_crossings + 1
    end
    let tian_k = tian_k + 1
  end
  if tian_mag[tian_n-1] gt 1
    echo "ERROR: the $tian_mode loop gain stays above 0 dB up to the last frequency, peak $&tian_peak"
    quit 1
  end

  * phase crossover
  * The gain margin is the least over every crossing of -180 deg, either way.
  * With none in the sweep, it is taken at the last frequency, which
  * understates it.
  let tian_k = 1
  let tian_gm = -db(tian_mag[tian_n-1])
  let tian_phase_crossings = 0
  while tian_k lt tian_n
    let tian_below0 = tian_deg[tian_k-1] le -180
    let tian_below1 = tian_deg[tian_k] le -180
    if tian_below0 ne tian_below1
      let tian_d0 = tian_deg[tian_k-1]
      let tian_d1 = tian_deg[tian_k]
      let tian_v = (tian_d0 + 180)/(tian_d0 - tian_d1)
      let tian_g0 = db(tian_mag[tian_k-1])
      let tian_g1 = db(tian_mag[tian_k])
      let tian_gm_here = -(tian_g0 + tian_v*(tian_g1 - tian_g0))
      if tian_phase_crossings eq 0
        let tian_gm = tian_gm_here
      end
      if tian_gm_here lt tian_gm
        let tian_gm = tian_gm_here
      end
      let tian_phase_crossings = tian_phase_crossings + 1
    end
    let tian_k = tian_k + 1
  end

  echo "crossings_$tian_mode = $&tian_crossings"
  echo "phase_crossings_$tian_mode = $&tian_phase_crossings"
  if $tian_phase eq 0
    echo "pm_cm_deg = $&tian_pm"
    echo "gm_cm_db = $&tian_gm"
    echo "fc_cm_ghz = $&tian_fc"
    wrdata loop_cm.txt tian_mag tian_deg
  else
    echo "pm_dm_deg = $&tian_pm"
    echo "gm_dm_db = $&tian_gm"
    echo "fc_dm_ghz = $&tian_fc"
    wrdata loop_dm.txt tian_mag tian_deg
  end
end
.endc

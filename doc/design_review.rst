Design review
=============

The plan of the amplifier was reviewed before any design work. The reviewers
had no part in the plan and were given only the specification and the plan.
They worked concrete cases through it (headroom, range, stability and start-up
at the worst corner, the budgets, the CPU time of the longest run) and reported
only faults that they could show, each with its failing case. Figures marked
trial come from ngspice runs of the reviewers' own sketches of the plan with the
kit's models, not from our netlists. The plan was then fixed in the architecture
plan, revision 2, and no requirement was eased.

Findings R4-1 to R4-6 are on revision 4 of the plan, which adds the offset
loop, the gain control and power-down. Their figures come from ``signoff sim``
on the schematic at the commits named in the design notes.

Status refers to the amplifier with its corners closed on the schematic and
the whole tia drawn. The model and the datasheet come later. Figures in the
status column come from ``signoff run signoff/tia.toml`` at commit 96d0543,
on the extracted tia where the specification takes a row from the layout and
on the schematic otherwise, unless another run is named.

.. list-table:: Findings on the plan
   :header-rows: 1
   :widths: 6 8 30 26 20 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR-1
     - blocker
     - With fixed mirror currents and R1, R2 hung from vdd, a +0.12 V supply
       step raises the gain-stage current by 70%. In trial, M2 and M2C went
       into triode at tt and at 1.32 V, and zt fell to 46 dBΩ at ff_hot.
     - tia_bias subtracts the currents of R1 and R2 replicas from the
       injection and the bleed. The sizing script solves the DC loop at every
       corner and holds I2 within ±25%.
     - Power bench (margin_mv, i2_ma, vocm_v) at every corner, with margin_mv
       of 50 mV or more. Sizing script DC table.
     - met at the five corners: the headroom bench reads 51 mV or more
       (M1 at ff_hot is the least), and the sizing script holds the
       gain-stage current between 1.72 and 2.99 mA against 2.4 mA nominal;
       three crossings still miss the headroom row (FC-1)
   * - DR-2
     - blocker
     - At the sizes that offset, noise and gm1 force, C2 reached 0.5 to 0.8 pF
       and Cin 2.76 pF at ss_hot. The two-pole bandwidth was 0.7 GHz against
       1.0 GHz.
     - M1P at gm/ID of 5 or less and M2 short. C2 budgeted at 0.35 pF and Cin
       at 2.6 pF from the tables' Cgg and Cdd. RF of 800 to 850 Ω.
     - Sizing script printout of Cin, C2, f_in, f2 and the x2 pole at every
       corner. ac bench.
     - covered by the sizing script's printout and the ac bench at every
       corner
   * - DR-3
     - major
     - The kit's pMOS has a noise factor near 1.5 in .noise and the nMOS near
       0.8. With the sinks and the injection at gm/ID of 7, noise reached
       21 pA/√Hz at ss_hot (trial) against 20.
     - Budget built on the kit's noise factors, with the input stage at 2.0 to
       2.5 mA and a higher gm1/ID1. The injection's degeneration was dropped
       later (R2-1).
     - Kit check tests. Noise bench at every corner.
     - covered by the kit check tests and the noise bench; the first cut
       runs the input stage at 1.6 mA and reads 15.7 to 18.5 pA/√Hz over the
       corners
   * - DR-4
     - major
     - The kit draws W and L once per instance whatever its area. M1P as one
       instance at L 0.4 µm gave 11 mV of output offset from L alone and
       14 mV in all, against 10 mV.
     - Matched devices as eight or more repeated instances, one per drawn
       finger group. MB1 and M1P at L of 0.5 to 1 µm. Offset table redone from
       one current split.
     - Offset bench (40 samples). make offset300 and a sweep of the MB1 and
       M1P lengths.
     - covered by the offset bench (40 samples, matched devices as eight or
       more repeated instances); the 300-sample run and the length sweep are
       not run yet
   * - DR-5
     - major
     - The mirror fixes the sink gate voltage while VT falls and VDsat rises
       with temperature. MB1's margin went from +75 mV at ss_cold to −1 mV at
       ss_hot, and MB3 on the shared nsink line to −49 mV (trial).
     - Sinks sized at ss_hot. MB3 has its own gate line, nfol.
     - Power bench margin_mv at every corner.
     - met: MB3 has its own nfol line and runs at 100 µA a finger at L
       0.35 µm. At ss_hot MB1 keeps 71 mV and MB3 100 mV in the headroom
       bench
   * - DR-6
     - minor
     - A longer M1 buys headroom but raises Cgs as L². At L 0.5 µm, Cin
       reached 3.1 to 3.7 pF and f_in fell by 30%.
     - M1 at L near 0.25 µm, with vggl kept below vdd minus 0.1 V.
     - Sizing script printout of Cin, f_in and the ina margin at ss_cold and
       ss_hot. ac bench.
     - covered by the sizing script's printout and the ac bench at every
       corner
   * - DR-7
     - major
     - With RT of 33 Ω, 2·gm2·RT is 1.2 to 1.5 and the common-mode DC loop
       gain is T0/2.3, below 1 at tt and ss_hot (0.92 to 0.94, trial). The
       bias network adds a pole near 10 to 20 MHz (trial).
     - RT small or none, for a common-mode DC loop gain of 2 or more at every
       corner. The loop bench sweeps 1 kHz to 20 GHz and stops with an error
       when the loop never crosses 0 dB.
     - Loop bench at every corner. Sizing script check of the common-mode
       loop gain.
     - covered by the loop bench (t0_cm, pm_cm_deg at every corner)
   * - DR-8
     - medium
     - vcas at 0.95 to 1.0 V at ss_cold leaves 0.08 to 0.13 V for its pMOS
       feed, whose VDsat is 0.12 V or more. The feed sat in triode at every
       corner (trial).
     - vcas follows the tail replica, with M2C in moderate inversion.
     - Power bench margin_mv, which includes the bias devices.
     - fixed: vcas is fed by an rppd resistor from vdd, so the feed has no
       VDsat, and vcas follows the supply enough to give M2 125 mV at
       ff_cold
   * - DR-9
     - major
     - The VDS of the vggl replica sink was set by the difference of two
       mirrored currents. A 3 to 5% error moves ina by 0.1 to 0.3 V and puts
       M1 or MB1 in triode. Only tt ramped the supply.
     - One current feeds the replica stack, which sets the sink's VDS by
       construction. The supply ramp runs at every corner.
     - Power bench supply ramp and margin_mv at every corner.
     - met: the headroom bench ramps the supply at every corner, and with the
       input level lowered the pMOS feed of vggl keeps 64 mV at ss_hot
   * - DR-10
     - medium
     - Slow transistors with fast passives gave 57.9 dBΩ at ss_hot (T0 1.02),
       and ff_hot at 1.08 V gave 56.2 dBΩ (trial). The yield row runs at tt
       and 1.08 V, a point the plan never sized.
     - The sizing script's corner list adds the crossings and tt at 1.08 V,
       with T0 of 3 or more there too.
     - make crossings outside CI, recorded in doc/ before the corners count
       as closed.
     - partly met: ``make crossings`` runs at the seven crossings (design
       notes, section Crossings). Every specification row holds there, but
       the headroom row misses at ff with wcs passives hot (-18 mV), at ss
       with bcs passives (34 mV) and at ff hot with 1.08 V (45 mV), and the
       transimpedance reads 60.1 dBΩ at ss with bcs passives hot
   * - DR-11
     - major
     - The flat extracted tia had no net between the amplifier and RF/CF for
       the loop probe, so the phase-margin rows never saw the layout. Layout
       alone can move the bandwidth by 12%.
     - tia brings out fba and fbb (the output ends of RF and CF), tied to outa
       and outb by every bench but the loop bench. The model, offset and yield
       use tia_amp with tia_feedback as schematics.
     - Loop bench on the extracted tia at every corner. Planted missing-via
       fault aimed at lvs.
     - covered: the loop bench runs on the extracted tia at every corner
       through fba and fbb, offset and yield run on the wired schematic, and
       the missing-via fault fails lvs in signoff/tia_layout.toml
   * - DR-12
     - medium
     - ngspice's inoise_total refers each frequency through its own gain,
       while the specification refers the band rms over √band through the
       transimpedance at 1 MHz. At ss_hot they read 20.7 and 15.5 pA/√Hz
       (trial).
     - The noise bench follows the specification's definition and prints
       inoise_total beside it for information.
     - Noise bench known-answer test, which a factor of 2 fails.
     - covered by the noise bench and its own known-answer test
   * - DR-13
     - major
     - With 0.23 V left across R2 at 1.08 V, A_CS = (gm2/ID2)·V_R2 is 2.4 to
       2.7 and T0·f2 is 0.8 to 0.9 GHz against 1.6 GHz. Raising R2 alone pulls
       the x2 pole down to 1.5 to 3 GHz.
     - A pMOS bleed (MP2) carries most of the gain-stage current, and
       tia_gain has a pbleed port. The bleed feeds the cascode source rather
       than x2, so it keeps its VDS at 1.08 V and R2 alone loads x2.
     - tia_gain block bench, loaded by tia_follower, at every corner. ac
       bench.
     - partly met: A_CS is 4.7 to 6.1 and the extracted bandwidth 1.14 GHz
       or more at every corner, but the x2 pole is 1.64 to 2.19 GHz against
       three times the bandwidth row; the x2_pole row is open
   * - DR-14
     - medium
     - tia_feedback had no vss port, but rppd has a bulk terminal. RF could
       not be netlisted, simulated alone or matched in LVS.
     - tia_feedback has a vss port.
     - Feedback block bench of the model. LVS.
     - covered: tia_feedback has a vss port, and LVS of the drawn tia
       matches
   * - DR-15
     - medium
     - signoff takes the offset sigma about the mean, and the sigma of
       abs(vos) is 0.6 of the true sigma. A design at 15 mV would read 9 mV
       and pass.
     - vos is printed signed.
     - Offset bench printout.
     - covered: the offset bench prints vos signed
   * - DR-16
     - medium
     - The kit's current per µm depends on finger width. pMOS fingers above
       about 15 µm lose current (−17% at 20 µm, −81% at 40 µm, trial), and a
       10% error in M1P's current moves R1's current by about 55%.
     - Tables swept at the netlists' finger widths. pMOS fingers of 10 µm or
       less. Each mirror at its diode's finger width and VDS.
     - Sizing table tests. Power bench margins.
     - covered: tables swept at the netlists' finger widths, pMOS fingers of
       10 µm or less
   * - DR-17
     - low
     - The Tian arithmetic had no known-answer test. A commonly quoted form of
       the formula gives −1.06 for an ideal loop gain of 4.76 (trial).
     - An ideal loop in both modes runs through the loop bench's own .control
       code.
     - Loop gain known-answer test in CI.
     - covered by the loop gain known-answer test
   * - DR-18
     - low
     - An operating point taken before the supply ramp sees 0 V. vret came out
       as 0 and the loads drew about 2.4 mA through the followers, adding
       about 2.9 mW to the power figure (trial).
     - vret comes from an operating point at full supply with the loads
       lifted.
     - Power bench printout of vocm_v beside vret.
     - covered by the power bench at every corner and the sizing script's DC
       solve
   * - DR-19
     - low
     - A fault planted on one half makes the halves unequal. Equal and
       opposite injections then no longer separate the modes, and the faulted
       figure is a blend.
     - Faults aimed at the loop rows are planted on both halves (CF left out
       of both feedback branches).
     - Each planted fault's own run.
     - covered for CF: the cf_missing fault removes CF from both halves, in
       the netlist and the layout script, and fails the noise row through the
       differential peaking (21.9 pA/√Hz at ff_hot). The bleed-replica fault
       comes with the model
   * - DR-20
     - blocker
     - C2 is at least M2's own Cgg, gm2/(2π·fT2). At fT2 of 8 GHz (L 0.25 µm,
       105 °C), T0·f2 stays below about 0.86 GHz and the two-pole bandwidth is
       0.74 to 0.87 GHz at ss_hot for T0 of 2 to 5 (hand estimate).
     - Sizing works against T0·f2 ≤ (R2eff/RF)·A_SF·fT2. M2 runs at the
       shortest length whose VGS fits (fT2 of 15 GHz or more at ss_hot), and
       the bleed raises R2eff.
     - Sizing script printout of fT2, R2eff and the cap at every corner. ac
       bench.
     - covered by the sizing script's printout and the ac bench at every
       corner
   * - DR-21
     - major
     - The extracted tia has one device per finger (300 to 600 at narrow
       fingers) and an eye run takes 4 to 15 minutes. A run would take 35 to
       50 minutes on 8 cores and 60 to 110 on 2. A circuit fault planted in the
       netlist alone leaves the extracted rows unchanged.
     - Fingers of 10 µm. One PRBS7 period after 10 ns at a 5 ps step limit.
       Mismatch rows on the schematic and faults on short benches. A circuit
       fault patches the netlist and the layout script alike.
     - First extracted signoff run timed at 8 and 2 jobs, recorded in doc/.
       Each fault's own run.
     - covered: the first whole extracted run of signoff/tia.toml at commit
       96d0543 took 1 min 48 s with 8 jobs and 5 min 32 s with 2 jobs, and
       signoff/tia_layout.toml takes 13 s with its fault (design
       notes, section Run times)

A second review of the revised plan found the case below.

.. list-table:: Second review of the plan
   :header-rows: 1
   :widths: 6 8 30 26 20 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R2-1
     - major
     - The noise budget relied on a degeneration resistor that M1P has no
       headroom for at 1.08 V. A 100 Ω source resistor drops 0.18 V at 1.8 mA
       (ss_hot), and with x1 at 0.65 to 0.75 V M1P falls into triode at
       ss_cold.
     - No degeneration on the injection source. x1 held at 0.70 V or less at
       1.08 V. Noise budgeted at M1P's full gm, about 16.5 pA/√Hz in total.
     - Power bench margin_mv at every corner. Noise bench.
     - fixed in the first cut: M1P has no degeneration resistor

Review of the first cut
-----------------------

The first cut of the whole amplifier was read against its netlists, benches
and waveforms, and the third revision of the architecture plan was read
again where it was new. The findings and their status are below. No
requirement was eased.

.. list-table:: Findings on the first cut
   :header-rows: 1
   :widths: 6 8 30 26 20 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - FC-1
     - major
     - M1 sat 34 mV into triode at ff_hot, and the pMOS feeds of vggl and
       vcas were short of room at ss_hot. VDS(M1) + VDS(MB1) equals x1, so
       moving ina alone only moves the shortfall to MB1.
     - The stack x1 ≥ VDsat(M1) + VDsat(MB1) + 0.1 V is budgeted in the
       sizing script. M1 is wider, MB1 runs at L 0.75 µm, the input level is
       lower, M2 is narrower, the follower sinks run at a lower density and
       vcas is fed by a resistor.
     - Headroom bench at every corner; the sizing script's stack table;
       ``make crossings``.
     - partly met: 51 mV or more at the five corners, and the stack table
       holds at ff_hot (+17 mV) and ff hot with 1.08 V (+4 mV). Three
       crossings miss the headroom row, the worst at ff with wcs passives
       hot (-18 mV, M1), because the input level follows the rppd corner
   * - FC-2
     - major
     - The transimpedance read 60.76 dBΩ at ff_hot, 0.76 dB above the limit
       before any crossing or extraction.
     - RF from 800 to 830 Ω, and more loop gain at ff_hot from the headroom
       repair.
     - ac bench at every corner; ``make crossings``.
     - partly met: 61.19 dBΩ or more at the five corners on the extracted
       tia, but 60.1 dBΩ at ss with bcs passives hot in the crossings run
   * - FC-3
     - medium
     - The bias lines were not decoupled, and the differential supply
       rejection was never measured under mismatch.
     - Every bias line has a MOS capacitor, nMOS lines to vss and pMOS lines
       to vdd. A psrr bench prints both figures, and a project row holds the
       differential one at -30 dB or less at 100 MHz in every mismatch
       sample.
     - psrr bench (40 samples at tt, common mode at every corner).
     - met: the worst sample reads -39.5 dB at 100 MHz. The common-mode
       figure worsened to -8.0 dB at tt with the capacitors (design notes)
   * - FC-4
     - low
     - Flicker noise reaches into the band, and the bench printed no
       density at the band edges.
     - The noise bench prints the input-referred density at 10 MHz and
       1 GHz. The noise row is reached through the white terms, and M1P
       keeps its size.
     - Noise bench at every corner; contributors in the design notes.
     - fixed: the bench prints both densities. The noise row is met (18.9
       pA/√Hz at ff_hot, extracted), and the design target of 18 pA/√Hz is
       missed there
   * - FC-5
     - medium
     - The eye figure divides the height by the window's peak-to-peak, so a
       halved or clipped waveform reads the same.
     - The eye bench prints the height and the mean-level amplitude in mV,
       and the height against 40 µA times the transimpedance at 1 MHz.
     - Own tests of the eye code with overshoot, a halved and a clipped
       waveform.
     - fixed: 50.8 mV of height, 54.3 mV of amplitude and 100% of
       40 µA × Zt at tt in the bench's own run
   * - FC-6
     - medium
     - The current that the transimpedance refers to and the output common
       mode were stated nowhere.
     - README states the reference paper's definition and the output common
       mode at every corner. The ac bench prints the one-input figure.
     - ac bench (zt_single_dbohm); README.
     - fixed: the one-input figure reads 6.02 dB under the differential one
       at tt. The datasheet is not written yet
   * - FC-7
     - low
     - The loop bench took the first 0 dB and the first -180° crossing only.
     - The bench takes the worst margin over every crossing.
     - Own test with an ideal loop that crosses 0 dB twice and one that
       crosses -180° twice.
     - fixed: the worst-first and worst-last phase-margin cases pass. No
       realistic loop was found whose later -180° crossing is the worse one,
       so that order of the gain margin has no test
   * - FC-8
     - low
     - The photodiode and loads were copied into seven decks, device sizes
       were kept twice, and the headroom list was kept by hand.
     - One bench include, the sizing script reads the sizes from the cells
       and is split by job, a test checks the headroom list against every
       MOS group of the cells, and the bias devices are named by function.
     - Own tests (test_headroom_list, test_sizing).
     - fixed
   * - FC-9
     - medium
     - The estimated wire loads inside the drawn cells would fail LVS, while
       the schematic-only benches still need them.
     - The wire loads sit in a bench include, with each net's capacitance
       from the extraction, around a subcircuit that wires the blocks as
       tia_amp does.
     - LVS; offset, yield, headroom and psrr benches.
     - fixed: LVS matches, and the include carries the extracted values
   * - FC-10
     - major
     - The power bench's probes by device name would void it on the
       extracted tia.
     - power stays on tia with node probes only, and the margins and the
       gain-stage current move to a headroom bench on the wired schematic.
     - The first extracted signoff run; headroom bench at every corner.
     - fixed: power reads 17.0 mW at tt on the extracted tia
   * - FC-11
     - major
     - A model with one pole per stage and a fixed input conductance puts the
       bandwidth 23 to 34% low.
     - M1 as a two-port, both gain-stage poles, each block checked against
       its bench.
     - Model bench at every corner.
     - fixed: the model bench checks each block and the loop phase at every
       corner, and the bandwidth error reads 0.07 to 0.83% against the
       schematic with wire loads, 3 to 7% against the extracted tia (signoff
       run at commit 7364907, datasheet, Behavioural model)
   * - FC-12
     - medium
     - netgen does not permute cap_cmim's pins, so a CF drawn with its top
       plate on ina would fail LVS.
     - Every cap_cmim is drawn in its schematic's pin order, top plate on
       the first pin.
     - LVS.
     - fixed: CF's top plate is on fba, and LVS matches
   * - R4-1
     - blocker
     - In power-down with only the bias switched off, R2 pulls x2 to vdd and
       each follower drives its load, about 3.5 mA in all against 10 µA.
     - A pMOS switch in each follower's drain, a series switch in every
       resistor string from vdd, a series switch at the trim sinks' sources.
     - The power-down bench at every corner, with the current of each branch.
     - open: comes with the power-down mode. The trim sinks' source switches
       are drawn and held on (tia_ocl)
   * - R4-2
     - blocker
     - With ocl_en high, opening the main loop at fba leaves it closed
       through the offset loop, and the loop bench finds no crossover.
     - The loop bench runs with ocl_en low, where the trim sinks sit at
       their idle current and the integrator capacitors hold their gates.
     - Both phase-margin rows at every corner; the ocl_loop bench.
     - fixed: loop.sp holds ocl_en low, and both margins are met at every
       corner (64.0 and 95.3 deg at worst); ocl_loop measures the offset
       loop at its sense inputs, 67 to 73 deg over the corners (sign-off run
       at commit 49f6490)
   * - R4-3
     - major
     - A triode shunt across each R2 carries DC through M2C and M2 and takes
       M2's margin at full control.
     - One triode device between x2a and x2b.
     - The gain-control AC bench with the control forced.
     - open: comes with the gain control
   * - R4-4
     - major
     - Class-AB trim sinks under a feedback that holds the mean of the two
       gates cannot reach 1 mA at ff_hot, and the monitor reads low.
     - The common-mode feedback holds the lower of the two trim gates
       against the idle replica.
     - The photocurrent bench at 1 mA at every corner.
     - fixed: a selector holds the lower gate; 1 mA is reached at every
       corner with 1.5 to 4.6 mV of residual and 2.9 to 4.5 mV of
       common-mode shift, and imon takes the difference of the two trim
       currents; its copies still read up to 16% off, so ocl_monitor is
       pending (sign-off run at commit 49f6490)
   * - R4-5
     - major
     - A time step on the extracted tia costs about 10 ms, so long
       transients at 1 ns steps would take CI over its time.
     - Every new transient states its step count with tmax 50 ns once the
       edges have passed; slow loops are judged with AC benches.
     - The CI time of each landing, recorded in the design notes.
     - fixed for the offset loop: ocl_settle and ocl_startup run about 2,200
       and 2,000 steps, and .ci/run took 11 to 12.3 minutes in three clean
       runs (design notes, Run times)
   * - R4-6
     - medium
     - A sense pole at ten times the loop's crossover lifts the
       transimpedance at 1 MHz by 0.43 dB while the margin reads 84 deg.
     - Sense pole far above the crossover; the photocurrent bench holds
       Zt(1 MHz) within 0.05 dB of dark.
     - The photocurrent bench; the ocl_peaking row.
     - partly: the sense pole is near 3 MHz and the lower corner 28 to
       91 kHz; Zt(1 MHz) moves 0.02 to 0.11 dB with light, and ff_cold
       misses (ocl_light pending); peaking at most 0.47 dB

Findings OL-1 to OL-8 are on the offset loop as built at commit 2f1b508,
and R5-1 to R5-5 on revision 5 of the plan, which sets the trim path's
supply and noise budgets. The status column quotes ``signoff sim`` on the
schematic at commit a6f5bc8 at the five corners, and the sign-off run named
in the README for the rows on the extracted tia.

.. list-table:: Findings on the offset loop
   :header-rows: 1
   :widths: 6 8 30 26 20 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - OL-1
     - blocker
     - With 500 µA on ina the differential output per volt of supply read
       -8.4 dB at 1 MHz, and psrr_dm under mismatch -19 dB. The trim gates
       were diode nodes fed from a pMOS copy referred to vdd.
     - Converter cascoded from von, pMOS copy cascoded from pcas, a gate
       low-pass, switch gates on von, pocl decoupled.
     - psrr_dm under mismatch; the psrr_light row at every corner.
     - psrr_dm met again (-40.3 dB or better at 100 MHz); psrr_light open
       at -17.8 to -24.2 dB with 1 mA at 1 MHz, its first attempt (the lit
       sink's output resistance against the input common mode's 0.1 V/V
       sets about -29 dB, design notes)
   * - OL-2
     - major
     - With light the loop added 3.4 to 3.8 times the shot noise of the
       light that it cancels.
     - A gate low-pass (3.2 to 3.7 MHz at 1 mA) and 80 mV of degeneration.
     - The ocl_noise row at every corner.
     - met: 0.12 to 0.25 of 2qI_avg
   * - OL-3
     - major
     - The sense pole read 3.1 MHz, and Zt at 1 MHz moved 0.11 dB with
       light.
     - MOS capacitor removed; a smaller pair, whose own lag near 1 MHz
       was the larger part; an integrator zero set against the sink's
       load on the input.
     - ocl_light and ocl_peaking at every corner; the sense pole from the
       model's block bench.
     - met on the schematic: 0.018 to 0.042 dB, peaking 0.12 dB at most
   * - OL-4
     - major
     - The integrator's pull-downs took the headroom row from 51 to 7 mV at
       ff_hot; at 1 mA the pair and imon's output ran out of room.
     - Converter and copy mirrors sized for 1.08 V, the pocl feed long
       rather than cascoded, von lowered.
     - headroom and ocl_headroom at every corner; the bleed_replica fault.
     - headroom met (52.6 mV at least); ocl_headroom open at 1 mA
       (imon's output at 1.08 V and the monitor copies), second attempt
   * - OL-5
     - medium
     - At ss_cold both trim currents stayed off for 120 to 155 µs after the
       ramp.
     - A start-up aid of one pocl unit into each integrator node while its
       converter is off.
     - ocl_startup with ramps of 1 µs and 100 µs at every corner.
     - met: within 1.3% of idle at 100 µs
   * - OL-6
     - medium
     - The loop bench's DC solution fell back to ngspice's transient point,
       which is not the equilibrium.
     - .nodeset on the loop's nodes, 300 GΩ shunts and dynamic gmin steps
       of 3 in the bench harness.
     - A sign-off run with no operating-point fallback note.
     - open: 2 yield samples at tt and 5 offset samples at ss_cold still
       need the transient operating point, now run for 1 ms, in the
       clean-clone CI run at commit 1ab51c2
   * - OL-7
     - low
     - Current drawn out of an input is balanced by the other side's sink,
       but M1 leaves saturation beyond about 100 µA.
     - The served connection and this limit in the datasheet.
     - Datasheet.
     - stated in the datasheet
   * - OL-8
     - low
     - Ten times imon read 9 to 16% off.
     - Copies degenerated like the trim fingers, level diodes and output
       mirrors resized.
     - ocl_monitor at every corner.
     - open after the third attempt: 12.9 and 17.0% low at 1 mA at 1.08 V,
       where 1 V on 10 kΩ leaves the output no room, and 11.2% high at
       25 µA at ff_cold
   * - OL-9
     - major
     - With ocl_en low each trim gate had its own converter chain: 14.4 mV
       no-trim offset at ss_cold.
     - A switch ties both trim gates.
     - offset and offset_cold rows.
     - met in the README's sign-off run: 4.96 to 7.68 mV
   * - R5-1
     - major
     - Degenerating the sink alone cannot meet the noise budget, since the
       gate feed's noise reaches the input times 400.
     - A low-pass on each trim gate.
     - ocl_noise at every corner.
     - met, as OL-2
   * - R5-2
     - major
     - Every pole inside the loop lifts Zt at 1 MHz.
     - The integrator zero balances the poles and the sink's load.
     - ocl_light, ocl_peaking and ocl_settle at every corner.
     - met on the schematic; settling 15 to 50 µs
   * - R5-3
     - medium
     - The integrator's capacitor on the trim gate breaks the levels rule.
     - C_i stays at the integrator nodes; the gate has its own low-pass.
     - headroom at ff_hot.
     - met: 53.4 mV at ff_hot
   * - R5-4
     - major
     - Power-down does not hold the loop's state as planned.
     - Converters and bleeds switched out, switches in series with the
       pair's drains.
     - The power-down and wake rows.
     - open: covered with power-down, not built yet; von gates every
       switch of the trim path, so pulling it low opens them
   * - R5-5
     - medium
     - 5% per volt of trim current leaves nothing for other supply paths.
     - 3% per volt.
     - psrr_light at every corner.
     - open, as OL-1

Design notes
============

The amplifier is a common-gate input with pMOS current injection, a cascoded
common-source stage and source followers, closed by RF and CF in one
shunt-shunt loop. These notes keep the figures that we measure on the kit and
the failures that we meet in design.

Kit check
---------

We check that the kit's rppd and MOS models make noise in .noise before the
noise budget relies on them. The kit check tests (tests/test_kit.py) keep
these figures, so that a model or simulator change cannot drop the noise
silently. The figures below come from those tests at tt and 27 °C on
2026-12-23, with ngspice 45.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Device and bias
     - Figure
   * - rppd noise density over 4kT/R
     - w 2 µm, l 10 µm (1327 Ω)
     - 1.003
   * - nMOS noise factor, sid/(4kT·gm)
     - 10 × 0.5 µm, VGS 0.7 V, VDS 0.6 V
     - 0.85 at 1 GHz, 1.76 at 10 MHz
   * - pMOS noise factor, sid/(4kT·gm)
     - 10 × 0.5 µm, VSG 0.7 V, VSD 0.6 V
     - 1.53 at 1 GHz, 2.11 at 10 MHz

The factor at 10 MHz includes the flicker noise that is still present there.
The pMOS factor is the reason why M1P is run at a moderate gm/ID and why the
noise budget weighs it ahead of MB1.

Design failures
---------------

Each entry gives what failed, its cause and the fix. Figures come from
``signoff sim`` or ``signoff run`` on signoff/tia.toml at the five corners,
made while the change was tried, unless another run is named.

Injection source too long
  With M1P at L 0.5 µm, psrc fell to 0.25 V at ss, and the cascoded sinks of
  the psrc replica went into triode. The longer pMOS needs more VSG for the
  same current. M1P now runs at L 0.3 µm, and the replica sinks are plain
  mirror fingers.

Bleed beside R2 in triode at 1.08 V
  With the bleed between vdd and x2, the bleed kept only vdd minus x2, about
  0.13 V, at ss_hot. It sat 98 mV into triode, its output conductance pulled
  R2eff down to about 140 Ω, and the loop gain fell to 1.0. The loop bench
  found no crossover at ss_hot, and the transimpedance was 58.8 dBΩ with
  0.79 GHz of bandwidth. The stack of the sink's VDsat, the follower's VGS and
  the bleed's VDsat does not fit in 1.08 V. The bleed now feeds the cascode
  source, where it has most of the supply across it, and R2 alone loads x2.
  At ss_hot the transimpedance became 62.1 dBΩ and the bandwidth 1.30 GHz.

Gain-stage current following the supply
  The x1-level replica diode carried the R1 replica's current, which grows
  with vdd. The gain-stage current therefore rose to 4.3 mA at ff_hot, the
  output level fell to 0.20 V and the follower sinks went into triode. A
  fixed 100 µA now feeds the replica diode beside the R1 replica, and an
  equal source takes it back out before the psrc mirror. The current at
  ff_hot became 2.8 mA and the output level stays between 0.26 and 0.31 V.

Noise above 20 pA/√Hz at the hot corners
  With 150 µA per sink finger (2.7 mA in the input stage at tt), the noise
  read 21.2 pA/√Hz at ff_hot and 20.3 at ss_hot. MB1 and M1P dominate, and
  their noise grows with their gm. The sinks now run at 100 µA per finger.
  In the full run at commit 375ef0b the noise read 18.5 pA/√Hz at ff_hot,
  and the bandwidth stayed at 1.31 GHz or more.

Sink-diode cascode without room
  The nsink diode had a cascode with its gate on vggl, so that its VDS would
  equal MB1's. At 100 µA per finger the diode's VGS fell, and the cascode was
  74 mV into triode at tt. The diode is now plain. Its VDS differs from MB1's
  by about 0.1 V, which costs a few percent of mirror accuracy at L 1 µm.

Follower-sink cascode without room
  The nfol diode had a cascode that sat 45 mV into triode. It was removed.

Loop-gain results landing in the wrong plot
  The loop bench's ``let`` statements after the operating point wrote into
  the op plot, so the Tian arithmetic read stale vectors. The bench now runs
  ``setplot const`` before it includes the shared Tian code.

vcas feed against M2 at ff_cold
  The pMOS feed of the vcas replica has vdd minus vcas across it, which is
  too little at 1.08 V, while M2 wants a higher vcas at 1.32 V. A shorter
  replica resistor could not serve both. vcas is now fed by an rppd resistor
  from vdd, so it follows the supply at about half its slope and the feed has
  no VDsat of its own. At ff_cold M2 went from 26 to 125 mV of margin, and
  at ss_cold it keeps 62 mV.

Headroom at 1.08 V
  M1 sat 34 mV into triode at ff_hot, where M2's low threshold pulls x1 down
  to 0.59 V, and the pMOS feed of vggl had -25 mV at ss_hot. The stack
  x1 >= VDsat(M1) + VDsat(MB1) + 0.1 V was 50 mV short at ff_hot. We found
  the room in the VDsats and the levels, one step at a time on working copies
  of the cells, each run with ``signoff sim`` at the five corners:

  - M1 from 12 to 18 fingers, for a lower VDsat and VGS.
  - MB1 and its copies from L 1 to L 0.75 µm, which cuts MB1's VDsat from
    0.305 to 0.28 V at ff_hot.
  - The input-level resistor from 26 to 18 µm, so ina sits near 0.32 V and
    vggl falls to 0.82 V at ss_hot, which gives its feed 64 mV.
  - M2 from 6 to 5 fingers, which raises x1 by about 15 mV at ff_hot.
  - The follower sinks from 14 fingers of 150 µA at L 0.5 to 21 fingers of
    100 µA at L 0.35, since the output level falls with the input level.

  In the sign-off run at commit a0a787b the headroom row is met at the five
  corners, with 51 mV at ff_hot (M1) as the least figure. The crossings still miss it (see
  below).

Sinks at L 0.5 spread the output level
  With MB1 and its copies at L 0.5 µm the output level spread from 0.10 V
  (ff_cold) to 0.24 V (ss_hot), and MB3 fell 68 mV into triode. The copies
  that feed psrc and pbleed have a drain near vdd minus a VSG, so at 1.32 V
  they carry more than MB1 by channel-length modulation, and the injection
  grows with the supply. At L 0.75 µm the spread is 0.24 to 0.31 V.

Model blocks at their own levels
  The first model took each block at the operating point that it settles to
  alone. The feedback's DC current (-64 µA at tt, out of the input) is
  missing there, so x1 sat 51 mV high, M2 drew more, x2 fell from 0.76 to
  0.46 V and the follower's output to 66 mV. The gain and follower figures
  came from the wrong operating point, the model's loop gain read 1.9
  against 3.5, and its bandwidth 0.95 against 1.53 GHz at tt
  (``signoff sim ... model --corner tt`` while it was built). A levels deck
  (benches/model_levels.sp) now breaks the DC loop at x1, a gate node, runs
  the blocks in a chain and finds x1 by a secant search, which settles in
  five steps. Every block bench runs at those levels, the input stage with
  the feedback's DC current injected.

x2 node as a plain RC
  With the gain stage's output taken as R2 and one capacitance, the model
  read 3.8% low in bandwidth at tt and its gain block was 13.7° off at
  10 GHz. The follower's bootstrapped Cgs3 makes the x2 admittance fall in
  conductance and rise in capacitance above 1 GHz. The follower model now
  has Cgs3 between x2 and the output and Cgd3 at x2, both taken from its
  input current in its bench, and the gain stage's x2 node is taken with the
  follower's input removed. The bandwidth error fell to 0.3% at tt.

Negative input-to-x1 capacitance
  At ss_hot and ff_hot the model bench stopped, because the extracted
  capacitance from the input to x1 read -0.4 and -1.7 fF and the parameter
  check refuses a negative capacitance. It is a fraction of a femtofarad
  beside 570 fF at the input, left over from the admittance difference. The
  extraction now takes it as zero where it reads below zero.

Gain-stage check without the follower
  Once the follower carried Cgs3, the gain stage's block check read 8.8 dB
  and 31° off at tt, while the closed loop agreed within 0.3%. The model's
  gain fixture held the gain stage alone, but its transistor fixture is
  loaded by the follower. The model's fixture now loads the gain stage with
  the follower model as well, and the check reads 1.1 dB and 4.2°.

Output level falling with the input level
  Lowering the input level lowered the outputs by more, to 0.17 V at tt,
  because out_level in tia_bias hangs from vggl. The R1 replica was
  shortened from 33 to 26 µm, which subtracts more current at psrc, so M1P
  injects less and the loop lifts the outputs. They now sit at 0.24 to
  0.31 V over the five corners.

Halved pMOS reference density
  Doubling the pMOS reference and every copy of it, for half the current a
  finger, gained the vggl and vcas feeds only 10 to 14 mV at ss_hot, since
  the kit's VDsat barely falls in weak inversion. It was dropped.

x2 pole below three times the bandwidth
  The gain-stage output pole reads 1.54 GHz at ss_hot against 3 GHz. R2 and
  the follower's gate set it. Two cascode fingers in place of six, which
  halve the cascode's drain capacitance, raised it to 1.94 GHz at ss_hot, but
  the cascode then starved at ff_hot and the transimpedance fell to
  58.9 dBΩ there, so the six fingers stay. A smaller R2 would raise the pole
  but take the loop gain that the slow corners need. The row stays open.

  The headroom repair below narrowed M2 to five fingers, which moved the
  pole from 1.54 to 1.64 GHz at ss_hot in the gain bench, still short of
  3 GHz. A third attempt cut R2 from 375 to 330 Ω, with its replica
  scaled, on a working copy of the cells: the pole rose to 1.85 GHz at
  ss_hot, but A_CS fell from 4.7 to 4.2, the schematic's bandwidth there
  fell from 1.25 to 1.15 GHz and the transimpedance at ff_hot from 61.19 to
  60.99 dBΩ. Closing the row would take the loop gain that the slow corners
  need, so after these three attempts the row stays open.

Noise target of 18 pA/√Hz
  The design target before layout is 18 pA/√Hz. On the schematic at commit
  63578a5 (``signoff sim``, five corners) the noise reads 18.9 pA/√Hz at
  ff_hot, against 18.4 before the headroom repair, and the crossings run
  at commit dd64acb reads the same at ff hot with 1.08 V. MB1 now runs at a higher gm/ID for its VDsat, and its
  noise grows with its gm. The specification's limit of 20 pA/√Hz still
  holds on the schematic, with 1.1 pA/√Hz left for the layout.

  The noise bench at tt, with the device shares that ngspice's noise
  summary lists, gives these contributors (output power, both halves):

  .. list-table::
     :header-rows: 1

     * - Contributor
       - 10 MHz
       - 1 GHz
     * - M1P pair (flicker 24% at 10 MHz)
       - 61%
       - 49%
     * - MB1 pair
       - 32%
       - 25%
     * - M1 pair
       - under 1%
       - 16%
     * - R1 and RF pairs
       - 5%
       - 6%

  The white terms of M1P and MB1 dominate over the whole band, so the
  noise row is reached through them. Flicker of M1P is about a quarter of
  the output power at 10 MHz and nothing at 1 GHz. By the estimate in the
  review of the first cut it adds under 0.2 pA/√Hz to the band figure. M1P
  keeps its size, since its drain loads x1.

Decoupling and common-mode supply rejection
  Every bias line that feeds the signal path has a MOS capacitor of about
  1.2 pF (two 10 by 5 µm devices), nMOS lines to vss and pMOS lines to vdd.
  The common-mode output per volt of supply at 100 MHz got worse with them,
  from -13.2 to about -8 dB at tt in the psrr bench at commit dd64acb, and
  on working copies of those cells removing only the nMOS
  capacitors gave -20.2 dB and removing only the pMOS ones -6.5 dB, so the
  undecoupled nMOS lines cancel part of the supply's path to the outputs.
  The capacitors stay, as the plan asks, and the common-mode figure is
  printed for the datasheet. The differential figure under mismatch is the
  one that reaches the next stage.

Supply-rejection limit
  The project's psrr_dm row asks for -30 dB or less from the supply to the
  differential output at 100 MHz in every one of the 40 mismatch samples.
  The output noise at tt is 0.69 mV rms over 10 MHz to 1 GHz, and 10 mV of
  supply ripple at -30 dB gives 0.32 mV, about half of it. The worst sample
  reads -39.5 dB at tt. The bench runs on the wired schematic rather than on
  tia, so that the mismatch samples apply.

Output common mode under mismatch
  Over the 40 mismatch samples at tt the output common mode ran from 0.14 to
  0.39 V, a sigma of 56 mV. The injection is the difference of large
  currents set at psrc, and an error there is multiplied by eight at M1P and
  appears at the outputs through R1 and RF. The replica diode of M2 and its
  copy (one 4 by 0.13 µm device each) were the largest terms by hand, since
  they must stay at M2's length and density. They are now four instances
  each at four times the current, with their fixed feed, its return and the
  R1 replica scaled alike, and the R1 mirror returns a quarter of the
  current to psrc. The psrc copies of MB1 (10 by 0.75 µm) are left as they
  are. The offset bench prints the common mode as vocm_mv, and the
  vocm_sigma row holds it to 30 mV at tt. In the sign-off run at commit
  00dc211 its sigma is 23.3 mV, at a cost of 1.6 mW (18.6 mW at tt).

Crossings
  ``make crossings`` runs the ac, loop, noise, headroom and gain benches
  once at the crossings that the specification's ranges allow. In the run
  at commit f7498ba (``make crossings JOBS=2``), on the schematic, the worst
  figures over the seven crossings are:

  .. list-table::
     :header-rows: 1

     * - Row
       - Limit
       - Worst
       - Where
     * - Transimpedance
       - 60 dBΩ or more
       - 60.13 dBΩ
       - ss with bcs passives, 105 °C
     * - Bandwidth
       - 1.0 GHz or more
       - 1.40 GHz
       - ss with bcs passives, 105 °C
     * - Differential phase margin
       - 45° or more
       - 62.0°
       - ff with wcs passives, -40 °C
     * - Common-mode phase margin
       - 45° or more
       - 103.9°
       - ff with wcs passives, -40 °C
     * - Noise
       - 20 pA/√Hz or less
       - 18.89 pA/√Hz
       - ff, 105 °C, 1.08 V
     * - Headroom
       - 50 mV or more
       - 15.5 mV (missed)
       - ff with wcs passives, 105 °C
     * - Gain-stage gain
       - 3.5 or more
       - 3.96
       - ss with bcs passives, 105 °C

  Every row of the specification holds there, and the headroom row does
  not. Beside each margin is the one from the run at commit dd64acb, before
  the input level followed x1:

  .. list-table::
     :header-rows: 1

     * - Crossing
       - Least margin
       - Set by
       - Before
     * - ss with bcs passives, -40 °C, 1.08 V
       - 61 mV
       - M2
       - 34 mV
     * - ss with bcs passives, 105 °C, 1.08 V
       - 39 mV
       - follower replica copy
       - 34 mV
     * - ff with wcs passives, -40 °C, 1.32 V
       - 139 mV
       - MB3
       - 138 mV
     * - ff with wcs passives, 105 °C, 1.32 V
       - 16 mV
       - M1
       - -18 mV
     * - ff, 105 °C, 1.08 V
       - 41 mV
       - MB1
       - 45 mV
     * - ss, -40 °C, 1.32 V
       - 136 mV
       - M2
       - 103 mV
     * - tt, 1.08 V
       - 78 mV
       - M2
       - 68 mV

  Three crossings still miss the row (see Input level following the passive
  corner). The same run gives 60.1 dBΩ at ss with bcs passives hot, under
  the 61 dBΩ target, since RF is 10% low there and T0 is 2.4, and
  18.9 pA/√Hz at ff hot with 1.08 V.

Input level following the passive corner
  The input level was a 100 µA replica current through an rppd resistor, so
  ina followed the passive corner while x1 followed the transistors. M1 fell
  18 mV into triode at ff with wcs passives hot. The fix derives the level
  from a replica of M2's VGS (x1_replica, at M2's density). We tried three
  forms of it on working copies of tia_bias, each with ``signoff sim`` of
  the headroom bench at the five corners and at the crossings:

  - vggl as x1_replica plus 100 µA through a resistor, with no input
    replica. ina then follows VGS2 minus VGS1, which barely moves with the
    process, and M1 kept -3 mV at ff with wcs passives hot, while the vggl
    feed fell to 35 mV at ss_hot.
  - ina_replica from a divider across x1_replica that takes 37% of it, with
    25 µA in the input replica. M1 reached 48 mV at ff with wcs passives
    hot, but ina now fell too far with x1, so MB1 kept 44 mV at ff_hot and
    the vggl feed 46 mV at ss_hot, both corners of the row.
  - The same divider taking about a quarter of x1_replica, with 100 µA in
    the input replica, which adds a passive share. This is the design (arm
    lengths 42.5 and 13.9 µm). The five corners hold with 52 mV or more,
    and the least crossing margin rose from -18 to 16 mV.

  The split arm cannot close the crossings. MB1 wants ina nearly constant
  over the process, since its VDsat rises at ff while x1 falls, and M1
  wants ina to follow the passive corner the other way. At ss with bcs
  passives hot the vggl that MB1 needs lifts out_level, which starves the
  follower replica. The crossings item stays open.

Offset over 300 samples
  ``make offset300`` runs the offset bench at 300 mismatch samples at tt.
  At commit dd64acb it gave a sigma of 6.76 mV and a mean of -0.02 mV,
  against 5.45 mV over the 40 samples of the sign-off run. With the trim
  gates tied at ocl_en low, the same 300 samples at commit 58d894b (the
  datasheet's histogram, ``signoff sim`` through doc/datasheet_plots.py)
  give 6.82 mV and 0.16 mV, against 6.31 mV over the 40 samples of the
  sign-off run named in the README. The cold corners were not run at 300
  samples.

Stretch bandwidth
  The bandwidth is about sqrt((1+T0)·f_in·f2). When this note was written
  (commit cb0ad13) it read 1.25 GHz at ss_hot, and 1.5 GHz there needed 1.44
  times the product. Raising f_in by that much takes about 1.44 times the
  input-stage current, whose noise grows with it, to about 22 pA/√Hz against
  the limit of 20. Raising T0·f2 through a smaller RF costs the
  transimpedance about 3 dB, against a limit that has 1 dB of room. Either
  way the stretch row costs a binding row, so it stays unmet. On the
  extracted tia of the sign-off run at commit a9a62b9 it reads 1.10 GHz at
  ss_hot and 1.45 GHz at ss_cold, so the step is now 1.85 times the product
  and costs more than the estimates above.

Model bench after the offset loop was added
  Once tia_bias carried pocl and tia carried ocl_en and imon, the model
  bench stopped at its first deck (unknown subcircuit, since its fixtures
  still gave tia_bias nine pins). With the fixtures mended and the offset
  loop enabled in every deck, the loop deck stopped on the model with "the
  dm loop gain is below 0 dB at the lowest frequency". Its probes break the
  feedback pins only, and the offset loop from the outputs to the inputs
  takes the loop gain at 1 kHz, below its own corner. The loop deck now holds
  ocl_en low, which leaves the margin at 69.6° on the model and 70.6° on the
  schematic at tt (``signoff sim signoff/tia.toml model --corner tt
  --schematic`` at commit c7b3295).

Offset loop against the cell's comments
  The offset loop's block bench reads the sense pole at 3.1 MHz at tt, not
  near 10 MHz as the cell's comment gives it. The integrator capacitance reads 5.7 pF a side, and the idle
  trim current 13.5 µA. The lower corner is 16.6 kHz dark and 51.9 kHz at
  1 mA at tt, and 8.6 and 29.2 kHz at ss_hot (same run as above).

Offset-cancellation loop
  The loop senses each output through 50 kΩ and a pMOS capacitor, integrates
  the difference on MIM capacitors at ia and ib with a pMOS pair of about
  35 nA a side, and turns each integrator node into a trim current. An nMOS
  converter with 1 kΩ of degeneration sets a current that a pMOS mirror sends
  into half a trim finger wired as a diode, and the ten trim fingers copy it
  twenty to one. A pMOS selector compares the two trim gates with a replica
  level and drives the pull-downs at ia and ib, so the idle side holds its
  replica current. imon is the difference of two trim copies, so the idle
  current drops out of it. The figures below come from ``signoff sim`` at the
  five corners on the schematic while the loop was built (commits 982e044 to
  ed50fad), unless another run is named.

  Each failure below counts as one recorded attempt at the rows that it
  touched.

Cost of the idle offset loop
  The plan allows the loop, idle at dark, 3% of bandwidth, 0.4 pA/√Hz of
  noise, 0.1 dB of transimpedance, 5° of differential margin and 0.1 mW.
  We compare the sign-off run at commit 49f6490 (loop and repaired bias)
  with the one at commit 7364907 (amplifier alone), and with the run of the
  repaired bias alone at commit f7498ba where it separates the two:

  .. list-table::
     :header-rows: 1

     * - Row, worst corner
       - 7364907
       - f7498ba
       - 49f6490
       - Loop's share
     * - Bandwidth (ss_hot)
       - 1.136 GHz
       - 1.127 GHz
       - 1.105 GHz
       - -2.0%
     * - Noise (ff_hot)
       - 18.91 pA/√Hz
       - 18.98 pA/√Hz
       - 19.29 pA/√Hz
       - +0.31 pA/√Hz
     * - Transimpedance (ff_hot)
       - 61.19 dBΩ
       - 61.20 dBΩ
       - 61.21 dBΩ
       - +0.01 dB
     * - Differential margin (ff_cold)
       - 64.5°
       - not recorded
       - 64.0°
       - -0.5° with the bias
     * - Power (tt)
       - 17.02 mW
       - 18.6 mW
       - 18.55 mW
       - below what the runs resolve

  Every share is within its allowance. The loop draws 5 to 20 µA of idle
  trim current and about 5 µA in its own branches, near 0.03 mW at 1.2 V by
  hand.

Trim gate driven straight from the integrator
  The first cut had the integrator's outputs on the trim gates themselves.
  With the idle trim current of a few µA the gates sat at 0.03 to 0.15 V at
  ff_hot, below what the integrator's nMOS pull-downs need, and long nMOS
  mirrors at 140 nA leaked as much as they carried there (a 10 by 4 µm copy
  at 0.01 V of VGS took 144 nA). At 250 µA the loop stopped with 90 mV of
  residual at ff_hot. The trim gates are now diodes fed by a converter, so
  the integrator works at 0.15 to 0.6 V.

nMOS mirror copies off by 70%
  With the pair's currents mirrored by nMOS onto the integrator nodes, a
  2 by 1 µm copy at 0.9 V carried 1.7 times its diode's current at tt and
  1.8 times at ff_hot (1.24 times at L 4 µm), and the residual at 1 mA
  reached 20 mV at ff_hot. The pair now drives the integrator nodes directly,
  and the pull-downs are 1 by 10 µm devices at a few hundred mV of VDS.

Mirror pole inside the offset loop
  A cascoded version with 8 by 20 µm mirror diodes put a pole near 240 to
  400 kHz into the loop. The transimpedance at 1 MHz rose by 0.09 to 0.3 dB
  with light and peaked by up to 1.2 dB. With no mirror between the pair and
  the integrator nodes, the peaking fell to 0.3 to 0.4 dB.

MOS integrator capacitors leaking
  nMOS capacitors at ia leaked about 270 pA each at ff_hot, against the pair's
  35 nA, and left 7 mV of residual at 1 mA there. pMOS capacitors to vdd
  would pass supply ripple into the converter. The integrator capacitors are
  now cap_cmim, six of 25 by 25 µm a side.

Common-mode loop without authority
  With the selector's diode twice the size of each pull-down, the selector
  could sink no more than the pair sourced, and at ss_cold the loop latched
  with both converters off and ga at 0 V. Each pull-down now matches the
  selector diode, so it sinks up to the pair's whole tail.

Converter range at ff_hot
  The converter's pMOS version left ia within 0.085 V of vdd at ff_hot and
  dark, where the pull-ups lost 10% of their current, and the residual was
  13 to 20 mV. The converter is now an nMOS with a 26 kΩ bleed at the trim
  gate, which keeps 5 µA or more in the converter at dark.

Monitor copies at twice the current
  The monitor copies of the trim fingers (L 0.13 µm) first worked at 0.6 to
  0.8 V of VDS against the trim sinks' 0.3 V, and in weak inversion the short
  nMOS copies carried about twice as much. Ten times imon read 119% high at
  25 µA, 63% high at 250 µA and 2.5% high at 1 mA (photocurrent bench at tt,
  commit dbefbf6). Each copy now has a cascode whose gate sits one VGS over
  its own input, and the output mirrors are 1 µm long, since at L 0.3 µm the
  output into imon ran 15% over its diode. The copies still follow the input
  level only near one current, because the short devices' DIBL is strong: the
  transfer now reads 9 to 16% high at 25 µA and 7 to 16% low at 1 mA into
  10 kΩ over the corners (second attempt, commit 515ff6f). Trim fingers of
  L 0.5 µm would cut the DIBL, but they drop the trim gates at ff_hot to
  0.03 V, where the bleed no longer keeps the converter on.

Supply rejection with the offset loop
  With the loop in place the project's psrr_dm row reads -16 dB at 100 MHz
  in the worst mismatch sample at tt (signoff run at commit 1f7b9be), against
  -40 dB before it. With ocl_en low it reads -27 dB, so most of it is the
  trim sinks' current following the supply through the loop's bias, and the
  rest comes with the idle trim current itself. Decoupling the converter
  mirrors' gates to vdd moved it only to -20 dB. Not mended yet; psrr_dm is
  pending.

Start-up of the offset loop
  After the supply ramp the integrator capacitors start at 0 V and the pair's
  35 nA charges them at about 4 mV/µs, so 100 µs after the ramp the trim
  currents are still 65% under their quiescent value at tt (ocl_startup
  bench), while the differential output is already 0 mV. At ss_cold they
  are still off at 100 µs, but the same bench run to 600 µs finds them
  settled within 0.001% (``signoff sim`` on the cells of commit d476d31), so the loop is
  slow to start rather than stuck. A start-up current
  into ia and ib while the trim gates are low would mend it. Not mended yet;
  the ocl_startup row is pending.

Headroom of the offset loop
  The pull-downs run in weak inversion at 0.15 V of VDS at ff_hot and dark,
  7 mV over the kit's VDsat, which takes the project's headroom row from
  51 mV to 7 mV there. At 1 mA, imon's output mirror has only 0.2 V across
  it into 10 kΩ, and the pair's drain is 1 mV short at ss_hot. The
  ocl_headroom row and the headroom row at ff_hot are pending.

  Two tries at raising ia at ff_hot were reverted. Two converter fingers in
  place of four lifted it by 30 mV but left 5.6 mV of residual at ss_hot
  and 1 mA, where the pair ran out of room. A 13 kΩ bleed gave a dark
  operating point at ss_cold with both converters off (ia at 0.03 V), and
  the same 5.6 mV at ss_hot.

Trim path, second design
  The loop's review found that the first trim path let the supply into the
  differential output once light was on, added three to four times the shot
  noise of the light that it cancels, and took the headroom row. The second
  design keeps the sense strings, the integrator, the selector and the
  monitor and rebuilds what lies between the integrator and the trim sinks:

  - The converter is cascoded from von, a stack of two nMOS diodes on two
    pocl units with 3.2 pF of nMOS capacitance, so its drain does not follow
    the supply. Its pMOS copy is cascoded from pcas, a pMOS diode that rides
    on vdd.
  - The trim diode is a quarter finger, so the ten trim fingers copy it
    forty to one and the converter carries 25 uA plus the bleed at 1 mA.
  - Each trim gate sits behind a low-pass of its own, 7.8 kΩ into 2.4 pF
    of long nMOS capacitors. With the trim diode's impedance behind the
    resistor the whole path from the integrator to the trim current has its
    pole at 3.2 to 3.7 MHz at 1 mA and 1.7 to 2.3 MHz dark (the model
    bench's gate_pole figures at commit a6f5bc8).
  - Each trim sink is degenerated by 80 Ω (80 mV at 1 mA, over 2kT/q at
    105 °C), and the trim diode, the monitor copies and the idle replica by
    the same drop. Every switch gate is on von, since a switch whose gate
    follows vdd moves the trim current by about 8% per volt above the gate
    low-pass.
  - The integrator pair drives the converter gates through 7.3 kΩ into the
    integrator capacitors, a zero near 4 MHz.
  - A start-up aid feeds one pocl unit into each integrator node while its
    converter carries under about a microampere.
  - tia_bias decouples pocl to vdd, and its feed is 8 µm long.

  The figures below come from ``signoff sim`` on the schematic at commit
  a6f5bc8 at the five corners, unless another run is named. Each failure
  counts as one recorded attempt at the rows that it touched.

Supply rejection with light
  With 1 mA on ina the differential output per volt of supply reads -17.8
  to -24.2 dB at 1 MHz and -23.2 to -25.6 dB at 100 MHz, and with 250 µA
  -25.2 to -31.4 dB and -28.1 to -31.1 dB (first design: -8.4 dB at
  1 MHz with 500 µA). The dark figure under mismatch is back at -40.3 dB or
  better at 100 MHz at every corner (psrr_dm). The psrr_light row misses;
  this is its first recorded attempt.

  What is left at 1 MHz and 1 mA is not the gate feed. The input common
  mode follows the supply at about 0.1 V/V, since vggl does (0.15 V/V), and
  the lit trim sink has only about 1.9 kΩ of output resistance at 1 mA with
  0.24 V across it (10 fingers of L 0.13 µm, degenerated). That alone moves
  the lit side by about 50 µA per volt against almost nothing on the idle
  side, -29 dB at 650 Ω. Longer trim fingers barely help at this VDS (2.5 kΩ
  at L 0.35 µm, with the margin at ss_hot gone), so the row needs either a
  quieter input common mode from tia_bias or a cascoded trim sink, which
  has no room at the input level. On the way there:

  - pocl's VSG followed the supply by 16 mV/V at DC, so every pocl unit
    moved by about 25% per volt. A cascode from nsink cut that to 2 mV/V,
    but it made the DC solution fall back to ngspice's transient point at
    ss_hot and ss_cold and left the feed 40 mV short of its margin. It was
    replaced by a feed 8 µm long with a decoupling capacitor.
  - von itself carried 22 mV/V at 1 MHz through the converter cascodes'
    overlap, so it got 3.2 pF.
  - The selector's pMOS gates (10 by 4 µm) coupled the supply into the trim
    diode node through their n-well. They are now 2 by 4 µm.
  - The first cascode gate for the converter was vggl, but vggl follows the
    supply at 0.15 V/V and moved the converter by 18% per volt. von replaced
    it.
  - With a half-finger trim diode the converter carried 97 µA at 1 mA, and
    the integrator node rose to 0.62 V at tt, 0.1 V under the pair's tail,
    which left 5.3 mV of residual. The quarter-finger diode halves it.

Noise with light
  The rise of the input density squared from dark is 0.19 to 0.25 of
  2qI_avg at 250 µA and 0.12 to 0.18 at 1 mA (ocl_noise), against 3.4 to 3.8
  in the first design. The gate low-pass keeps the feed's noise out of the
  band, and the degenerated sink's own term is what remains.

Sense pole and the pair's lag
  Without its MOS capacitor the sense pole reads 50 to 65 MHz (the model
  bench's sense_pole_mhz), but the loop
  still lagged by 45° at 1 MHz. The integrator pair of 40 µm² at 35 nA has
  a transit frequency near 1 MHz, and its drain current lags its gate. A
  pair of 9 µm² lags by about 15°. With the gate low-pass the loop phase at
  1 MHz was -141 to -152° and Zt at 1 MHz moved 0.21 to 0.31 dB with light
  (ocl_light).

  The transimpedance itself falls by about 0.07 dB at 1 mA in the flat band,
  since the lit trim sink's output resistance shunts the input. The zero in
  the integrator is set so that the loop's own lift at 1 MHz cancels that
  fall: 4.7 kΩ gave 0.21 to 0.31 dB, 20 kΩ 0.13 dB, and 7.3 kΩ gives 0.018
  to 0.042 dB at the five corners. The plan's split (sense pole at 16 MHz,
  gate low-pass near 10 MHz, f_L at 37 kHz) is not used: f_L at 1 mA is 27
  to 72 kHz, and the zero does the work that the lower f_L was to do.

Offset with the loop off and on
  The quarter-finger trim diode (0.33 µm²) has about 7 mV of threshold
  mismatch, which at the idle current of 18 µA took the specification's
  offset row (loop off) to 12.0 mV. The idle replica is now fed by an eighth
  of a unit, the idle current is 9 to 11 µA, and the row reads 8.9 mV.

  The smaller integrator pair raised the offset with the loop on to 2.3 mV
  with pull-downs of 1 by 10 µm. Pull-downs of 2 by 20 µm gave 1.40 mV but
  slowed the common-mode feedback, and the transimpedance then peaked by up
  to 0.79 dB below 1 MHz with light (ocl_peaking). The selector now runs
  on twice the pair's tail with a diode twice each pull-down, and the
  pull-downs are 1.5 by 15 µm: ocl_offset reads 1.68 mV and the peaking
  0.12 dB at most.

Monitor, third attempt
  The monitor copies are degenerated like the trim fingers, their level
  diodes are 10 µm wide and the output mirrors 2 µm long. Ten times imon
  reads 6.0 to 11.2% high at 25 µA (11.2% at ff_cold), within 5.5% from
  100 to 250 µA, and 5.0 to 9.1% low at 1 mA at tt and the fast corners. At
  ss_cold and ss_hot it reads 12.9 and 17.0% low at 1 mA. There the supply
  is 1.08 V, and 100 µA into 10 kΩ puts 1.0 V on imon, which leaves the
  output mirror 0.08 V, below its VDsat, so no copy can read right there. Before this attempt the copies'
  drains sat 90 mV above the input at 25 µA, and their DIBL read 14% high.

Headroom with the new trim path
  The headroom row is met again at every corner, 52.6 mV at ss_hot (the
  vggl feed of the amplifier) and 53.4 mV at ff_hot (MB1). With 1 mA on ina
  (ocl_headroom) the output mirror of imon is short at ss_cold and ss_hot
  for the reason above, and the monitor copies are short at tt and ff_hot
  (-11 and -63 mV): at 1 mA their cascodes hold their drains below the
  input level, which the monitor's accuracy at 25 µA needs. This is the
  second recorded attempt at ocl_headroom.

Start-up and the operating point
  With the start-up aid the trim currents are within 1.3% of their idle
  value 100 µs after the supply ramp, for ramps of 1 µs and 100 µs, at
  every corner (ocl_startup). The aid charges the integrator nodes at about
  20 mV/µs from 0 V.

  Every bench that includes the harness starts from a .nodeset on the
  loop's nodes and adds 1 TΩ from every node to ground. Without the shunts
  the DC solution still fell back to ngspice's transient point at one
  corner or another whenever the loop's sizes moved. With them the benches
  run from their true points. The shunt value matters: at 1 TΩ ss_cold failed
  on the extracted tia, and at 100 GΩ on the schematic, so the harness uses
  300 GΩ. Where Newton and both steppings still fail, the harness has
  ngspice run its transient operating point for 1 ms rather than 10 µs.
  The short transient had left offset samples at ss_cold with both trim
  sinks off, or 0.9 mV from their true point, while 1 ms gave the direct
  solution's figures within 10 µV. In the sign-off run named in the README
  three yield samples at tt and four offset samples at ss_cold still take
  that path, and this stays open.

  Once the substrate ties were drawn (commit edad73a), the loop bench fell
  back at ss_cold too. The extraction lists the same devices in another
  order, and Newton from the same start took another path; the fallback
  point gave the same margins. Dynamic gmin stepping now takes steps of 3
  rather than ngspice's 10, and the loop bench at ss_cold solves directly,
  with 78.25° differential and 115.76° common-mode margin as before
  (``signoff sim signoff/tia.toml loop --corner ss_cold`` on both). In the
  clean-clone CI run at commit 1ab51c2 seven mismatch samples still take
  the fallback: yield samples 6 and 33 at tt and offset samples 8, 15, 24,
  28 and 36 at ss_cold. Rerun from that run's decks with 100 GΩ shunts
  (yield sample 6 with 3 TΩ), each solves directly to the same figures
  within 0.0001 dB and 10 µV. The item stays open.

  The note above that rejected a 13 kΩ bleed rested on such a fallback
  point. Rerun from the true point at ss_cold, the 13 kΩ bleed has both
  converters on (34 µA dark), but it raises the converter to 89 µA and the
  integrator node to 0.70 V at 1 mA, 0.1 V under the pair's tail, so the
  26 kΩ bleed stays.

Idle trim currents with the loop off
  Once the offset row ran at every corner, it read 14.4 mV at ss_cold and
  10.6 mV at ff_cold (40 samples), against 8.1 mV at tt. With ocl_en low
  the integrator nodes were shorted, but each trim gate still came from its
  own converter, pMOS copy and quarter-finger diode in weak inversion, so
  the two idle currents spread from 6 to 47 µA at ss_cold and their
  difference followed the offset. A 10 by 0.5 µm switch on enable_n now
  ties gta to gtb in that state (L 0.5 µm for its lower threshold at the
  0.43 V gate of ss_cold). The row reads 4.96 to 7.68 mV over the corners
  in the sign-off run named in the README, 7.08 mV at ss_cold. The two idle
  currents of a sample now differ by 7% (one sigma over the 40 samples at
  ss_cold, read from the drops on the degeneration resistors). The switch
  fits in an existing loop row, and the area is unchanged.

Run times
  The first whole extracted run, ``signoff run signoff/tia.toml`` at commit
  96d0543 on an 8-core machine with nothing else running, took 1 min 48 s
  with ``-j 8`` and 5 min 32 s with ``-j 2``, the cf_missing fault included.
  ``signoff run signoff/tia_layout.toml`` takes 13 s with ``-j 8`` for DRC,
  LVS, extraction, the transimpedance row at three corners and the
  missing-via fault. The specification aims at 30 minutes for CI.

  With the model bench and the bleed_replica fault, ``signoff run
  signoff/tia.toml`` at commit 7364907 took 1 min 38 s with ``-j 8``, the
  two faults 22 s of it, and a clean clone's .ci/run 2 min 28 s. The model
  bench runs 17 ngspice decks a corner in about 15 s.

  With the offset loop the model bench runs 21 decks and took about 2 min
  40 s at tt alone while it was built. The decks on the schematic with tia_ocl take
  most of it (ac, loop, noise and the lower corner, 16 to 36 s each with two
  runs side by side).

  With the offset loop drawn, .ci/run passed three times in a row on clean
  clones with an empty HOME on this 8-core machine, each ending SIGNOFF OPEN
  for signoff/tia.toml and SIGNOFF PASS for signoff/tia_layout.toml, with
  298 own tests passing and both the swapped-sense and the CF faults
  caught:

  .. list-table::
     :header-rows: 1

     * - Run
       - Commit
       - Time
     * - 1
       - 055be4e
       - 12 min 9 s
     * - 2
       - d476d31
       - 12 min 20 s
     * - 3
       - d476d31
       - 10 min 58 s

  The commits between the first and the other two change documents, model
  parameter files and test fixtures only. Of each run, the spec check of
  signoff/tia.toml takes about 9 minutes and its faults 2 minutes. The new
  transients state their step counts: ocl_settle about 2,200 steps on the
  extracted tia, ocl_startup about 2,000 on the schematic.

  With the second trim path, .ci/run passed on a clean clone with an empty
  HOME at commit bb758ab in 8 min 36 s on this 8-core machine, ending
  SIGNOFF OPEN for signoff/tia.toml and SIGNOFF PASS for
  signoff/tia_layout.toml, with 313 own tests passing and all four faults
  caught. ocl_startup now runs two ramps on the schematic, about 2,000 and
  4,000 steps at tmax 50 ns.

  With the offset row at all five corners (160 more mismatch runs) and the
  1 ms transient operating point, .ci/run passed on a clean clone with an
  empty HOME at commit fcee0be in 13 min 20 s on this 8-core machine, with
  315 own tests passing, SIGNOFF OPEN for signoff/tia.toml (its spec check
  616 s) and SIGNOFF PASS for signoff/tia_layout.toml.

Layout
  layout/tia_layout.py draws the whole tia from the kit's PCells and reads
  every size from the cells. The script computes each wire's coordinates
  from the device positions: the Metal2 tracks of a row are stacked by the
  span of their nets, and a Metal3 vertical takes the nearest lane that
  clears the others. It passed DRC and LVS in signoff/tia_layout.toml, with
  383 devices matched at commit f7498ba, before the offset loop was drawn. Where it departs from the plan:

  - The amplifier alone was 137 by 181 µm (24,673 µm²), and 152 by 193 µm
    once the bias rows grew with the x1 replicas (commit f7498ba). With the
    offset-cancellation loop the cell was 143 by 284 µm (40,713 µm², signoff
    run signoff/tia_layout.toml at commit dfeee7c, before the x1 replicas),
    since every group is its own full-width row.
  - Each half's RF strings stand on its own outer side with its CF above
    them, so the RF pair is not interleaved. The R1 strings are interleaved and R2a
    and R2b sit at the ends of the load row.
  - vdd and vss run as vertical straps on Metal3 and Metal4 beside the core,
    and the decoupling capacitors sit at the ends of the rows whose gates
    they hold.

  The offset-cancellation loop is placed as follows:

  - The trim sinks and their switches share the two MB1 rows, common
    centroid over both rows and split to either side of MB1.
  - The integrator, converters, selector, replica, monitor mirrors, enable
    devices and the six pocl diodes fill five rows between the bias and the
    input stage. The pocl diodes sit with the loop's tails, which also
    keeps the bias row at its former width.
  - The sense and bleed strings lie on their side below the bias
    resistors, each string a meander of lines.
  - The twelve MIM units form a 3 by 4 common-centroid array over the bias
    and loop rows. Each plate leaves the MIM on a stub to its via stack,
    and Metal4 buses carry ia, ib and vss.

  With the loop drawn, the extraction holds 2801 fF of wiring (same run),
  and the ac bench on the extracted tia gives 62.12 dBΩ and 1.588 GHz at tt
  (``signoff sim`` at commit dfeee7c with ocl_en tied high and imon held at
  0 V).

  In the extraction at commit cb0ad13 the wiring is 1435 fF in all. Each input carries about 117 fF,
  x1 about 110 fF (44 fF of it to vdd), x2 about 52 fF and each output about
  75 fF, and the schematic-only benches take these values as their wire
  loads. Between the schematic runs at commit 63578a5 and the sign-off run
  at commit a0a787b the bandwidth falls by about 10% (1.81 to 1.62 GHz at
  tt, 1.25 to 1.14 GHz at ss_hot), while the transimpedance and
  the noise barely move.

Loop layout failures
  - The pocl feed in tia_bias is 1 µm wide, too narrow for a track above
    the row's rail track, so the bias row found no track for pocl. In a row
    with such a device the rail strips now drop to the tap on Metal1 and
    the row keeps no rail track.
  - KLayout's DRC found pSD.b notches in pMOS rows of mixed widths, since
    the drawn pSD ended at the narrowest body. It now covers the tallest.
  - The six pocl diodes (2 µm by 10 µm) widened the bias pMOS row to
    119 µm and so the whole core. They moved to the loop rows.
  - A string's end and a bias resistor's end met on Metal3 (vss against
    sa). Each string now shifts until its ends clear every end below, as
    the bias resistor lines already did.
  - With the x1-replica input level and the four larger x1-level replicas
    the bias holds eight more resistor ends, and the script's own spacing
    check stopped on three Metal3 clashes (x1_level against vss,
    converter_sb against vss, x1_replica against ga). Every end's vertical
    rises through all the lines above it, and a line could only shift as a
    whole within ±4.9 µm. When no shift cleared, the last one was kept
    without a word. Each unit of a line now slides on its own until both
    its ends clear the verticals from below, the line start that keeps it
    narrowest is taken, and a line or string that finds no place stops the
    build.
  - Narrow loop devices (1 µm) keep their nets on the lowest track, and the
    nets ia, ib and dq found none once a vertical stood over a wider row.
    Each bias and loop vertical now stands over the narrowest devices that
    carry its net on a source or drain.
  - The monitor cascodes are single fingers 40 µm wide, and the upper half
    of each stood more than 20 µm from the tap under its row, against the
    kit's latch-up rule LU.b (every part of N+ Activ within 20 µm of a
    substrate tie). The kit's DRC deck flags only an N+ shape that no
    tie's reach touches at all, so neither it nor the sign-off DRC showed
    the miss. A row now puts a vertical substrate tie, one contact wide and
    as tall as its tallest body, before the first nMOS body that the tap
    can't reach (over 17.1 µm wide), and again before the next one whose
    far edge lies more than 18 µm from the last tie. Its Metal1 joins the
    tap's. Two ties stand in the monitor row, before the a1 and b1
    cascodes, and the cell's outline is unchanged: 41,929 µm², with DRC,
    LVS and the CFa via fault passing (signoff run
    signoff/tia_layout.toml at commit edad73a). The kit's main DRC rule
    set, run with its own script on that commit's GDS (one thread, density
    rules off), found no violation.

Layout area
  With the new bias and the offset loop the cell is 140.2 by 277.2 µm
  (38,858 µm², signoff run signoff/tia_layout.toml at commit a28245b,
  which also passed DRC, LVS and the planted CFa via fault). The spacing
  repair alone gave 44,974 µm² (same configuration at commit 9086705). The area came down in
  three steps:

  - The bias resistor lines are as wide as the widest row (five lines in
    place of six).
  - The converter and monitor-copy array shares the bias nMOS row, framed
    by its own dummies. Each dummy takes the gate length of the array it
    frames.
  - CF sits above its RF strings, and its bottom plate reaches the input on
    a Metal5 stub over the strings. The feedback column is then as narrow
    as the capacitor, 6.5 µm less on each side.

  A loop device that no row names is still drawn. MOS devices get a loop
  row of their kind of their own, and resistors join the bias lines. A MIM
  other than the integrator units stops the build.

  The monitor's cascodes and their level diodes then took both extra loop
  rows, and with them the bias nMOS row found no track for vcas. The
  converters went back to a loop row of their own, and the input verticals
  now reach the extra rows, whose level diodes sit on ina and inb (LVS had
  lost them). The cell is 54,335 µm², over the 40,000 µm² target for both
  loops, with DRC, LVS and the CFa via fault passing (signoff run
  signoff/tia_layout.toml on the layout script of commit 49f6490).

Planted CF fault
  With CF left out of both halves (the fault patch on a copy of commit
  96d0543, ``signoff sim`` on the extracted tia) the differential margin
  falls to 45.1° at ff_cold, which still passes its row. The peaking
  raises the band noise to 20.8 pA/√Hz at tt and 21.9 pA/√Hz at ff_hot, so
  the cf_missing fault is aimed at the noise row.

Planted bleed-replica fault
  The fault patch draws the R2 replica in tia_bias at R2's 4 µm width with
  the length meant for 2 µm, so it is 4 times R2 in place of 8. The layout
  script takes the width from the netlist and LVS still matches (signoff
  run signoff/tia_layout.toml on a patched copy of commit d6d3071, SIGNOFF
  PASS). The replica draws about twice its current and the bleed and M2
  lose current. On the extracted tia (``signoff sim`` on that copy) the
  worst transimpedance moves from 61.19 to 61.13 dBΩ at ff_hot and the
  worst bandwidth from 1.136 to 1.110 GHz at ss_hot, both still met. No
  replica scale from 1 to 80 times R2 fails either row, because the loop
  holds the output level, so x2 and R2's current stay put, and RF sets the
  transimpedance. The model follows the fault: at tt its gain-stage gm2
  falls from 16.0 to 15.4 mS and the x1 level from 0.664 to 0.653 V, and its
  bandwidth error stays under 1%, so model_bandwidth cannot catch it
  either (model bench on a patched copy of commit f7feb83). The gain bench
  reads A_CS 5.49 against 4.66 at tt. The headroom row catches it: the
  least margin falls to -25 mV at ss_hot and 28 mV at tt against 50 mV, so
  the bleed_replica fault is aimed at that row.

# Differential TIA on IHP SG13G2

This IP is a differential transimpedance amplifier on IHP SG13G2, the first stage of a fiber-optic receiver. It turns the current of a photodiode with 2 pF on each input into a differential voltage with 60 dBΩ of transimpedance over more than 1 GHz, from a 1.08 to 1.32 V supply and from -40 to 105 °C. It is built from sg13_lv transistors, rppd resistors and cap_cmim capacitors, and a bench reference current of 100 µA sets every bias. An offset-cancellation loop inside the same cell nulls the average photocurrent of a photodiode on one input, and the mismatch offset, and reports that current at imon. The whole amplifier with its bias and the loop is drawn by script (doc/tia_layout.png) and takes 41,929 µm² (the area row of the sign-off run below, `signoff run signoff/tia.toml` at commit a9a62b9).

Each half has three stages in one shunt-shunt loop. A common-gate input M1 takes the photodiode current, and a pMOS injection source M1P carries most of its bias current so that the load R1 can stay large. A cascoded common-source stage M2 follows. Its bleed source MP2 feeds the cascode source, so R2 alone loads x2 and the bleed keeps its VDS at 1.08 V. A source follower M3 drives the 250 Ω load. RF beside CF returns each output to its own input, and CF sets the phantom zero that gives the phase margin. The same loop sets the common mode. Every bias line is decoupled on chip.

```
           vdd      vdd      vdd               vdd
            |        |        |                 |
           R1   M1P  |       R2                 |
            |    |   |        |                 |
 ina --+--[M1]--x1a--+---+--[M2]    x2a------[M3]---+--- outa
       |    |            |    |      |              |
      Cpd  MB1          MP2 --m2a--[M2C]           MB3
    (bench) |         (bleed) |                     |
            vss              vss                   vss
       |                                            |
       +---------------- RF || CF ---- fba ---------+   (fba tied to outa outside tia)
       |                                            |
       +--[trim sink]--< tia_ocl: sense low-pass, integrator, converter, gate low-pass, selector >--+
                            (ocl_en, imon)

 side b mirrors side a; tia_bias turns iref into vggl, nsink, psrc, vcas, pbleed and nfol
```

| Cell | Contents | Ports |
|---|---|---|
| tia | tia_amp, tia_feedback and tia_ocl, the drawn cell | vdd vss iref ina inb outa outb fba fbb ocl_en imon |
| tia_amp | the four blocks below | vdd vss iref ina inb outa outb pocl |
| tia_bias | reference, mirrors, level replicas, decoupling | vdd vss iref vggl vcas nsink psrc pbleed nfol pocl |
| tia_input | M1, MB1, M1P, R1 | vdd vss ina inb x1a x1b vggl nsink psrc |
| tia_gain | M2, M2C, MP2, R2 | vdd vss x1a x1b x2a x2b vcas pbleed |
| tia_follower | M3, MB3 | vdd vss x2a x2b outa outb nfol |
| tia_feedback | RF, CF | ina inb fba fbb vss |
| tia_ocl | sense low-pass, integrator, cascoded converters, gate low-passes, selector, degenerated trim sinks, monitor, start-up aid, enable | vdd vss outa outb ina inb ocl_en imon pocl |

The transimpedance is that of the reference paper, A0 = v_out,diff / i_input: the photodiode current enters ina and leaves inb, each input has its own 2 pF to ground, and Zt = (V(outa) - V(outb)) / i. A current into one input alone gives half the differential output, 6.02 dB less (56.1 dBΩ at tt, printed by the ac bench as zt_single_dbohm). A current into ina pulls outa down, since the common-gate input is followed by one inverting stage, so Zt as defined is negative and the rows take its magnitude. The noise row refers through the same Zt. fba and fbb are the output ends of RF and CF; every user ties them to outa and outb, and only the loop bench opens them.

| Pin | Level | Default | Function |
|---|---|---|---|
| ocl_en | CMOS level of vdd, gates only | none, tie it | high runs the offset-cancellation loop; low ties both trim gates, so both trim sinks hold one idle current |
| imon | current output into up to 10 kΩ to vss | | a tenth of the average photocurrent of the input that carries it |

The offset loop serves one photodiode on one input, from 0 to 1 mA of average current. Every locked row runs with ocl_en high at dark, except the offset row and both phase-margin rows, which run with ocl_en low: opened at fba, the main loop would still be closed through the offset loop.

The loop sets the output common mode, which the next stage must accept. On the extracted tia it is 0.295 V at tt, 0.318 V at ss_cold, 0.326 V at ss_hot, 0.269 V at ff_cold and 0.303 V at ff_hot (vret_v of the ac bench in the run below). Under mismatch at tt its sigma is 22.9 mV over 40 samples (the vocm_sigma row below).

## Results

The table is the sign-off tool's own summary of the last full run. Rows not met are listed with their reasons in signoff/pending. Stretch rows gate nothing: the 1.5 GHz stretch bandwidth is missed at ss_hot (1.10 GHz) and ss_cold (1.45 GHz). doc/datasheet.rst gives every figure with its minimum, typical and maximum over the corners, the plots, the behavioural model and the known limits.

<!-- results: generated by doc/results_table.py from build/signoff/tia/spec/table.md -->
Figures from `signoff run signoff/tia.toml` at commit a9a62b9 on 2026-12-24. Rows whose status says "on the schematic" run on the schematic, as the specification takes them, and every other figure comes from the extracted layout of tia.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential transimpedance at 1 MHz | at least 60 | 61.204 | dBOhm | ff_hot | 61.204 | 62.526 | met |
| -3 dB bandwidth of the differential transimpedance | at least 1 | 1.1039 | GHz | ss_hot | 1.1039 | 2.0723 | met |
| Differential-mode loop phase margin | at least 45 | 64.253 | deg | ff_cold | 64.253 | 89.334 | met |
| Common-mode loop phase margin | at least 45 | 95.15 | deg | ff_cold | 95.15 | 126.23 | met |
| Input-referred current noise, rms over 10 MHz to 1 GHz per root hertz | at most 20 | 19.211 | pA/rtHz | ff_hot | 15.448 | 19.211 | met |
| Output offset sigma under mismatch, no trim | at most 10 | 7.6784 | mV | ff_cold, sigma of 40 samples | 4.965 | 7.6784 | met on the schematic |
| Share of mismatch runs at 1.08 V meeting the transimpedance and bandwidth rows | at least 0.95 | 1 |  | tt vdd=1.08, mean of 40 samples | 1 | 1 | met on the schematic |
| Power without the load and the reference current | at most 25 | 18.542 | mW | tt | 18.542 | 18.542 | met |
| Vertical eye opening on transistors, PRBS7 at 2 Gb/s, 40 uA peak to peak | at least 60 | 83.542 | % | tt | 83.542 | 83.542 | met |
| Vertical eye opening on transistors at every corner, PRBS7 at 2 Gb/s, 40 uA peak to peak | at least 60 | 80.392 | % | ff_cold | 80.392 | 88.701 | met |
| Behavioural model against the transistors, bandwidth error | at most 10 | 1.2921 | % | ss_hot | 0.18152 | 1.2921 | met on the schematic |
| -3 dB bandwidth, stretch | at least 1.5 | 1.1039 | GHz | ss_hot | 1.1039 | 2.0723 | missed (stretch) |
| Model eye opening, PRBS7 at 2 Gb/s, 40 uA peak to peak | at least 60 | 65.76 | % | ff_cold | 65.76 | 77.691 | met on the schematic (stretch) |
| Area of the drawn amplifier with its bias | no limit | 41929 | um2 | the bounding box of tia | 41929 | 41929 | measured (stretch) |
| Least VDS minus VDsat over the amplifier's and the bias's transistors | at least 50 | 52.556 | mV | ss_hot | 52.556 | 113.54 | met on the schematic |
| Differential output per volt of supply at 100 MHz under mismatch | at most -30 | -46.218 | dB | tt sample 25 | -69.296 | -46.218 | met on the schematic |
| Common-mode output per volt of supply at 100 MHz | no limit | -10.046 | dB | tt | -11.562 | -9.5956 | measured on the schematic (stretch) |
| Output offset sigma under mismatch, no trim, at the cold corners | at most 10 | 7.6784 | mV | ff_cold, sigma of 40 samples | 7.0789 | 7.6784 | met on the schematic |
| Output common-mode sigma under mismatch | at most 30 | 22.919 | mV | tt, sigma of 40 samples | 22.919 | 22.919 | met on the schematic |
| Worst magnitude error of a block of the model against its block bench, 1 MHz to 10 GHz | at most 2 | 1.309 | dB | ss_hot | 0.84479 | 1.309 | met on the schematic |
| Worst phase error of a block of the model against its block bench, 1 MHz to 10 GHz | at most 10 | 8.7805 | deg | ss_hot | 2.8691 | 8.7805 | met on the schematic |
| Lower corner of the model against the transistors, dark and 1 mA | at most 10 | 3.6499 | % | ff_hot | 1.4429 | 3.6499 | met on the schematic |
| Differential loop phase margin of the model against the loop on the schematic | at most 3 | 1.2116 | deg | ss_cold | 0.8954 | 1.2116 | met on the schematic |
| Gain of tia_gain loaded by tia_follower | at least 3.5 | 4.6809 |  | ss_hot | 4.6809 | 6.0659 | met on the schematic |
| Pole at the gain stage's output, three times the bandwidth row | at least 3 | 1.6335 | GHz | ss_hot | 1.6335 | 2.1935 | missed on the schematic |
| DC differential output with 1 mA average on ina, offset loop on | at most 5 | 4.3066 | mV | ff_hot | 1.6183 | 4.3066 | met |
| Output common-mode shift from dark to 1 mA average on ina | at most 20 | 5.8116 | mV | ss_cold | 3.9107 | 5.8116 | met |
| Differential transimpedance at 1 MHz with 250 uA average on ina | at least 60 | 61.221 | dBOhm | ff_hot | 61.221 | 62.518 | met |
| -3 dB bandwidth with 250 uA average on ina | at least 1 | 1.1006 | GHz | ss_hot | 1.1006 | 2.0605 | met |
| Change of the transimpedance at 1 MHz from dark at 250 uA and 1 mA average | at most 0.05 | 0.0434 | dB | ff_cold | 0.019 | 0.0434 | met |
| Lower -3 dB corner of the transimpedance, worst of dark, 250 uA and 1 mA | at most 100 | 69.127 | kHz | ff_cold | 25.677 | 69.127 | met |
| Rise of the transimpedance below 1 MHz over its 1 MHz value, offset loop on | at most 0.5 | 0.16309 | dB | ss_hot | 0.00032 | 0.16309 | met |
| Error of ten times imon into 10 kOhm against the average photocurrent, 25 uA to 1 mA | at most 10 | 17.029 | % | ss_hot | 7.4496 | 17.029 | missed |
| Output offset sigma under mismatch with the offset loop on | at most 2 | 1.513 | mV | tt, sigma of 40 samples | 1.513 | 1.513 | met on the schematic |
| Offset-loop phase margin by Tian's method at the sense inputs, dark and 1 mA, on the schematic since the sense net is cut | at least 60 | 70.389 | deg | ff_cold | 70.389 | 76.212 | met on the schematic |
| Time from a step of 0 to 250 uA average on ina until the differential output stays within 5 mV | at most 100 | 51.28 | us | ff_hot | 15.001 | 51.28 | met |
| Trim currents 100 us after the supply ramp against their quiescent value, on the schematic | at most 50 | 1.303 | % | ss_hot | 0.072777 | 1.303 | met on the schematic |
| Differential output 100 us after the supply ramp, offset loop on, on the schematic | at most 5 | 0 | mV | tt | 0 | 0 | met on the schematic |
| Least VDS minus VDsat with 1 mA average on ina, offset loop on | at least 50 | -84.025 | mV | ss_hot | -84.025 | 27.919 | missed on the schematic |
| Differential output per volt of supply at 1 MHz and 100 MHz with 250 uA and 1 mA average on ina, offset loop on | at most -30 | -15.529 | dB | ss_cold | -20.405 | -15.529 | missed |
| Rise of the input noise density squared from dark over 2qI, at 250 uA and 1 mA average on ina | at most 1 | 0.22951 |  | ss_hot | 0.17267 | 0.22951 | met |
<!-- end of results -->

## Use

The project needs ngspice 45, OpenVAF (for the behavioural model), the `signoff` command, KLayout with its Python module (`$PYTHON_EXE`), Magic and netgen, the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`), GNU make, git and Python 3 with the packages in requirements.txt.

```
make         # benches at the typical corner, then their tables
make test    # own tests, the sizing script, the layout, the model, signoff run on every configuration, then signoff/pending
```

`make` builds the layout first, since the rows on tia simulate its extraction. After its table it judges the typical corner as signoff does: a missed row or a failed bench that is not listed in signoff/pending makes the exit status non-zero, and the listed ones (the x2_pole row now) are printed as open items. `make JOBS=2` limits the benches to two cores.

`signoff` is the sign-off tool that the project needs. Its last line gives the verdict, and only SIGNOFF PASS is signed off. It ends with SIGNOFF OPEN when every item that is not met is listed in signoff/pending with its reason, and with SIGNOFF FAIL when anything else fails, which makes `make test` fail. signoff/tia.toml holds every row and simulates the extracted tia where the specification takes a row from the layout; signoff/tia_layout.toml judges DRC, LVS and extraction of the drawn tia.

Other targets:

| Target | Action |
|---|---|
| `make layout` | the layout script, build/gds/tia.gds (never committed) |
| `make layout-png` | doc/tia_layout.png from that GDS |
| `make tables` | gm/ID tables of both transistors at every corner, swept in ngspice into build/gmid |
| `make sizing` | the sizing script, which reads the sizes from the cells and prints the DC loop, stack budget, gains, poles, noise and offset at every corner and crossing |
| `make crossings` | the short benches at the crossings of the specification's ranges (outside CI) |
| `make offset300` | the offset bench at 300 mismatch samples (outside CI) |
| `make unit` | the own tests only |
| `make readme` | copies the last run's table into this file |
| `make datasheet-tables` | writes the tables of doc/datasheet.rst from the last full run |
| `make datasheet` | the datasheet plots in doc/, each from its own fresh `signoff sim` into build/datasheet, and the layout picture |
| `make model` | compiles model/tia.va with OpenVAF into build/model/tia.osdi |
| `make model-params` | the model's parameters at every corner from a fresh run of the model bench, into model/params |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a file, with the reason for each size beside the device |
| benches/ | ngspice decks, their shared harness and wire-load includes, the model's block decks, the eye, PRBS7, wrdata and sample scripts, and the judge of the typical run against the pending list |
| sizing/ | table sweep, gm/ID lookup and the sizing script |
| layout/ | the KLayout script that draws tia and the picture script |
| model/ | the Verilog-A model, its composition, its block fixtures, the model bench and the parameters of each corner |
| signoff/ | sign-off configurations, the locked limits, the pending list and the crossings configuration |
| tests/ | own tests, their cases and the planted faults |
| doc/ | the datasheet with its plots and their scripts, the design review table, design notes and the README table generator |


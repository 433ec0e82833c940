* input-referred current noise of the device in dut.inc

vdd vdd 0 {vdd}
iref vdd iref 100u
xdut vdd 0 iref ina inb outa outb outa outb vdd dut
iin inb ina dc 0 ac 1
.include benches/harness.inc
* after the harness, so that the device's own options win
.include dut.inc

.ac dec 10 1meg 1meg
.noise v(outa,outb) iin dec 100 10meg 1g 1

.include benches/noise_ref.ctl
.control
setplot $nref_density
let density = onoise_spectrum/{$nref_ac}.nref_zt
wrdata noise_density.txt density
.endc
.end

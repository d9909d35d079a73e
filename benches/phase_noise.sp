Phase noise at 1 MHz offset, a Leeson estimate

.include design/vco_osc.spice
.include benches/harness.spice
.include benches/startup_noise.spice
.option method=trap reltol=2e-3

* The estimate, not a simulation of phase noise: ngspice has no periodic noise
* analysis and its devices are silent in transient. Leeson's formula takes the
* swing and frequency from a transient, the loaded tank from .ac with the core
* off, and the noise current across the tank from .noise with the core biased.
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Ven en_in 0 dc 0 pwl(0 0 20n 0 20.1n {vdd})
Vtune tune_in 0 0.6
Vb3 b3_in 0 {vdd}
Vb2 b2_in 0 0
Vb1 b1_in 0 0
Vb0 b0_in 0 0
Iprobe outp outn dc 0 ac 1
Xbench vdd vdig en_in tune_in b3_in b2_in b1_in b0_in outp outn div_out en b3 b2 b1 b0 vtune osc_harness

.control
* measure swing and frequency while oscillating
save v(outp) v(outn)
tran 10p 300n 0 $&max_step
let vd = v(outp) - v(outn)
meas tran vd_max max vd from=200n to=300n
meas tran vd_min min vd from=200n to=300n
meas tran period trig vd val=0 td=200n rise=1 targ vd val=0 td=200n rise=51
let amplitude = (vd_max - vd_min) / 2
let f0 = 50 / period
set f0_hz = "$&f0"
set amplitude_v = "$&amplitude"

* tank impedance at f0 with the core off, Iprobe driving out of outp
ac lin 1 $f0_hz $f0_hz
let rp = -real(v(outp) - v(outn))
set rp_ohm = "$&rp"

* noise current across the tank with the core biased, en above any threshold
alter ven dc = 1.0
delete all
noise v(outp, outn) iprobe lin 1 $f0_hz $f0_hz
setplot noise1
let in_density = mean(inoise_spectrum)
let q_loaded = $rp_ohm / (2 * pi * $f0_hz * 4e-9)
* L = (2 F k T / P) (1 + (f0 / (2 Q df))^2), with F k T = in^2 Rp / 4 and P = A^2 / (2 Rp)
let pn = (in_density^2 * $rp_ohm^2 / $amplitude_v^2) * (1 + ($f0_hz / (2 * q_loaded * 1e6))^2)
let pn_1mhz_dbc = 10 * log10(pn)
let in_tank_pa = in_density * 1e12
let swing_vpp = 2 * $amplitude_v
let f0_mhz = $f0_hz / 1e6
let rp_ohm = $rp_ohm
print f0_mhz swing_vpp rp_ohm q_loaded in_tank_pa pn_1mhz_dbc
.endc

.end

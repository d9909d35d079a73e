Core alone, differential admittance at 915 MHz

* The schematic tail biases the core with en high and the default trim (100).
* The coil gives the tank nodes their DC path and is subtracted from the result.
Vdd vdd 0 {vdd}
.csparam vdd_level={vdd}
Xtail vdd 0 vdd vdd 0 0 vtail vbp ibias_div vbvar vco_tail
Xcore outp outn vtail vbp 0 vco_core
Xcoil outp outn coil_4n

* load the bias outputs as in the oscillator
Xdivider_diode ibias_div ibias_div 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
Cvbvar vbvar 0 1p

* inject a differential current into outp
Iprobe outn outp dc 0 ac 1

.control
let omega = 2 * pi * 915e6
ac lin 1 915e6 915e6

* remove the coil, 2.3 ohm in series with 4 nH
let impedance = v(outp) - v(outn)
let coil = 1 / (2.3 + j(omega * 4e-9))
let admittance = 1 / impedance - coil
let core_conductance_ms = -real(admittance) * 1e3
let core_capacitance_pf = imag(admittance) / omega * 1e12
print core_conductance_ms core_capacitance_pf
.endc

.end

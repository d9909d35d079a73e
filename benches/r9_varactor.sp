Varactor capacitance with the oscillation swing

* vco_var alone between two sine sources, 0.35 V peak a side (1.4 Vpp
* differential, the settled swing), with its gate bias from the real tail.
* The in-phase charge over the last ten cycles gives the differential
* capacitance. Each run lasts 300 ns, six time constants of the gate bias,
* because the swing first moves the mean gate voltage, which then settles back
* through the bias resistors.
.option method=gear reltol=1e-4
.param amplitude=0.35 level=0.35

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vtune vtune 0 0.6
Xtail vdd 0 en vdd 0 0 vtail vbp ibias_div vbvar vco_tail

* load the tail as the core and the divider do
Xcore outp_load outn_load vtail vbp 0 vco_core
Rcore_p outp_load 0 1k
Rcore_n outn_load 0 1k
Xdivider_bias ibias_div ibias_div 0 0 sg13_lv_nmos w=8u l=0.5u ng=4

Vp outp 0 dc {level} sin({level} {amplitude} 915meg)
Vn outn 0 dc {level} sin({level} {-amplitude} 915meg)
Xvar outp outn vtune vbvar 0 vco_var

.control
save vp#branch
let results = vector(3)
let index = 0
foreach volts 0.2 0.6 1.0
  alter vtune dc = $volts
  tran 10p 300n 0 10p
  let w = 2 * pi * 915e6
  let in_phase = -i(vp) * cos(w * time)
  meas tran charge integ in_phase from=289.0710n to=299.9999n
  let results[index] = 1e12 * charge / (10 * 2 * pi * 0.35)
  let index = index + 1
end
let var_0v2_pf = results[0]
let var_0v6_pf = results[1]
let var_1v0_pf = results[2]
let var_rise_pf = results[2] - results[1]
let var_fall_pf = results[1] - results[0]
print var_0v2_pf var_0v6_pf var_1v0_pf var_rise_pf var_fall_pf
.endc

.end

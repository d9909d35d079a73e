* Model fit: coil, route, LO load and the varactor bias against the supply

* Each piece takes a differential AC current of 1 A at f_fit, so the voltage
* across it is its impedance. Floating nodes get 1 Gohm to ground for the
* operating point. The core's small-signal conductance is read with the
* coil, which the fit then takes away. The route is taken twice, its coil side open
* for the wiring capacitance and shorted for its resistance. The tail's vbvar
* is read at the supply and 50 mV either side.

* coil
Icoil coil_n coil_p dc 0 ac 1
Xcoil coil_p coil_n coil_4n
Rcoil coil_p 0 1g

* route, coil side open
Iopen open_n open_p dc 0 ac 1
Xopen open_p open_n open_cp open_cn 0 vco_route
Ropen_p open_cp 0 1g
Ropen_n open_cn 0 1g

* route, coil side shorted
Ishort short_n short_p dc 0 ac 1
Xshort short_p short_n short_c short_c 0 vco_route
Rshort short_c 0 1g

* LO load
Ilo lo_n lo_p dc 0 ac 1
Xlo lo_p lo_n lo_load
Rlo_p lo_p 0 1g
Rlo_n lo_n 0 1g

* core at its operating point, with a coil for its DC path, and the varactor bias
Vdd vdd 0 {vdd}
Xtail vdd 0 vdd vdd 0 0 vtail vbp ibias_div vbvar vco_tail
Xcore core_p core_n vtail vbp 0 vco_core
Xcore_coil core_p core_n coil_4n
Icore core_n core_p dc 0 ac 1
Xdivider_diode ibias_div ibias_div 0 0 sg13_lv_nmos w=8u l=0.5u ng=4

.control
ac lin 1 $&f_fit $&f_fit
let coil_re = real(v(coil_p) - v(coil_n))
let coil_im = imag(v(coil_p) - v(coil_n))
let open_re = real(v(open_p) - v(open_n))
let open_im = imag(v(open_p) - v(open_n))
let short_re = real(v(short_p) - v(short_n))
let short_im = imag(v(short_p) - v(short_n))
let core_re = real(v(core_p) - v(core_n))
let core_im = imag(v(core_p) - v(core_n))
let lo_re = real(v(lo_p) - v(lo_n))
let lo_im = imag(v(lo_p) - v(lo_n))
echo fit coil_re = $&coil_re
echo fit coil_im = $&coil_im
echo fit open_re = $&open_re
echo fit open_im = $&open_im
echo fit short_re = $&short_re
echo fit short_im = $&short_im
echo fit core_re = $&core_re
echo fit core_im = $&core_im
echo fit lo_re = $&lo_re
echo fit lo_im = $&lo_im
dc Vdd $&supply_low $&supply_high 0.05
let vbvar_low = v(vbvar)[0]
let vbvar_mid = v(vbvar)[1]
let vbvar_high = v(vbvar)[2]
echo fit vbvar_low = $&vbvar_low
echo fit vbvar_mid = $&vbvar_mid
echo fit vbvar_high = $&vbvar_high
.endc

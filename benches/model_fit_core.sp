* Model fit: the core in its own oscillation

* The core oscillates in the coil, the route and the LO load, with an ideal
* capacitor and resistor standing in for the bank and the varactor: first
* with the capacitance of code 0 (c_rest_high), then, from t_switch, with that
* of code 15 (c_rest_low), and from t_supply with the supply supply_step
* higher. Its capacitance is read under its own waveform,
* harmonics and common-mode ripple included, which a sine drive misses by up
* to 0.4 pF at ff_hot. Sense sources in series with the core give its
* current. The parameters c_rest_low, c_rest_high, r_rest, t_switch,
* t_supply, supply_step and t_stop come from the fit.
.option method=gear reltol=1e-4

Vdd vdd 0 pwl(0 {vdd} {t_supply} {vdd} {t_supply + 10n} {vdd + supply_step})
Xtail vdd 0 vdd vdd 0 0 vtail vbp ibias_div vbvar vco_tail
Xdivider_diode ibias_div ibias_div 0 0 sg13_lv_nmos w=8u l=0.5u ng=4

* core in a linear tank
Xcore core_p core_n vtail vbp 0 vco_core
Vcore_p outp core_p 0
Vcore_n outn core_n 0
Xroute outp outn coil_p coil_n 0 vco_route
Xcoil coil_p coil_n coil_4n
Xlo_load outp outn lo_load
Crest outp outn {c_rest_high}
Rrest outp outn {r_rest}
Xnoise outp outn startup_noise

* add the code-15 capacitance at t_switch
Cextra outp extra {c_rest_low - c_rest_high}
Rextra extra outn 1g
Sextra extra outn step 0 tank_switch
Vstep step 0 pwl(0 0 {t_switch} 0 {t_switch + 100p} 1)
.model tank_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

.control
set wr_vecnames
set wr_singlescale
set numdgt=14
save v(outp) v(outn) v(vbvar) i(Vcore_p) i(Vcore_n)
tran 10p $&t_stop 0 10p
let vd = v(outp) - v(outn)
let mean = (v(outp) + v(outn)) / 2
let core = (i(Vcore_p) - i(Vcore_n)) / 2
wrdata model_fit_core.data vd mean v(vbvar) core
.endc

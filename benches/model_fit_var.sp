* Model fit: varactor curve under the core's waveform

* Nine varactors side by side, tune 0.2 to 1.0 V, each taking the tank
* waveform of the core's own oscillation through sense sources, as the bank
* fit does. Their gates take vbvar as the core's run found it. Each tune pin
* is fed through the loop filter (1 kohm into 20 pF), because the varactors
* return their common-mode current through it: from an ideal source the
* curve's middle reads 20 fF high.
.option method=gear reltol=1e-4

Vvbvar vbvar 0 pwl(0 {vbvar_low} {t_high} {vbvar_low} {t_high+100p} {vbvar_high})

Vtune200 tune200_source 0 0.2
Rloop200 tune200_source tune200 1k
Cloop200 tune200 0 20p
Vtune200_p wave_p tune200_p 0
Vtune200_n wave_n tune200_n 0
Xtune200 tune200_p tune200_n tune200 vbvar 0 vco_var

Vtune300 tune300_source 0 0.3
Rloop300 tune300_source tune300 1k
Cloop300 tune300 0 20p
Vtune300_p wave_p tune300_p 0
Vtune300_n wave_n tune300_n 0
Xtune300 tune300_p tune300_n tune300 vbvar 0 vco_var

Vtune400 tune400_source 0 0.4
Rloop400 tune400_source tune400 1k
Cloop400 tune400 0 20p
Vtune400_p wave_p tune400_p 0
Vtune400_n wave_n tune400_n 0
Xtune400 tune400_p tune400_n tune400 vbvar 0 vco_var

Vtune500 tune500_source 0 0.5
Rloop500 tune500_source tune500 1k
Cloop500 tune500 0 20p
Vtune500_p wave_p tune500_p 0
Vtune500_n wave_n tune500_n 0
Xtune500 tune500_p tune500_n tune500 vbvar 0 vco_var

Vtune600 tune600_source 0 0.6
Rloop600 tune600_source tune600 1k
Cloop600 tune600 0 20p
Vtune600_p wave_p tune600_p 0
Vtune600_n wave_n tune600_n 0
Xtune600 tune600_p tune600_n tune600 vbvar 0 vco_var

Vtune700 tune700_source 0 0.7
Rloop700 tune700_source tune700 1k
Cloop700 tune700 0 20p
Vtune700_p wave_p tune700_p 0
Vtune700_n wave_n tune700_n 0
Xtune700 tune700_p tune700_n tune700 vbvar 0 vco_var

Vtune800 tune800_source 0 0.8
Rloop800 tune800_source tune800 1k
Cloop800 tune800 0 20p
Vtune800_p wave_p tune800_p 0
Vtune800_n wave_n tune800_n 0
Xtune800 tune800_p tune800_n tune800 vbvar 0 vco_var

Vtune900 tune900_source 0 0.9
Rloop900 tune900_source tune900 1k
Cloop900 tune900 0 20p
Vtune900_p wave_p tune900_p 0
Vtune900_n wave_n tune900_n 0
Xtune900 tune900_p tune900_n tune900 vbvar 0 vco_var

Vtune1000 tune1000_source 0 1.0
Rloop1000 tune1000_source tune1000 1k
Cloop1000 tune1000 0 20p
Vtune1000_p wave_p tune1000_p 0
Vtune1000_n wave_n tune1000_n 0
Xtune1000 tune1000_p tune1000_n tune1000 vbvar 0 vco_var

.control
set wr_vecnames
set wr_singlescale
set numdgt=14
save v(wave_p) v(wave_n) i(Vtune200_p) i(Vtune200_n) i(Vtune300_p) i(Vtune300_n) i(Vtune400_p) i(Vtune400_n) i(Vtune500_p) i(Vtune500_n) i(Vtune600_p) i(Vtune600_n) i(Vtune700_p) i(Vtune700_n) i(Vtune800_p) i(Vtune800_n) i(Vtune900_p) i(Vtune900_n) i(Vtune1000_p) i(Vtune1000_n)
tran 10p $&t_stop 0 10p
let vd = v(wave_p) - v(wave_n)
let tune200 = (i(Vtune200_p) - i(Vtune200_n)) / 2
let tune300 = (i(Vtune300_p) - i(Vtune300_n)) / 2
let tune400 = (i(Vtune400_p) - i(Vtune400_n)) / 2
let tune500 = (i(Vtune500_p) - i(Vtune500_n)) / 2
let tune600 = (i(Vtune600_p) - i(Vtune600_n)) / 2
let tune700 = (i(Vtune700_p) - i(Vtune700_n)) / 2
let tune800 = (i(Vtune800_p) - i(Vtune800_n)) / 2
let tune900 = (i(Vtune900_p) - i(Vtune900_n)) / 2
let tune1000 = (i(Vtune1000_p) - i(Vtune1000_n)) / 2
wrdata model_fit_var.data vd tune200 tune300 tune400 tune500 tune600 tune700 tune800 tune900 tune1000
.endc

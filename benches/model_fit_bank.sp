* Model fit: bank under the core's waveform

* Eight codes side by side, each taking the tank waveform of the core's own
* oscillation (wave_p and wave_n, written by the fit from that run's
* harmonics and mean level) through sense sources: the code-15 tank's
* waveform until t_high, then the code-0 tank's, and from t_supply the code-15
* tank's at a supply supply_step higher, with the bank's own supply raised. The bits do not add exactly
* (all on, they give about 3 % less than the sum of each alone), so the codes
* are a balanced set, each bit on in half of them and each pair of bits in a
* quarter, and the bit weights are fitted over all eight. The divider input takes the same waveform, with its bias
* current at its design value of 100 uA and the counter's clock pin as load.
.option method=gear reltol=1e-4

Vdd vdd 0 pwl(0 {vdd} {t_supply} {vdd} {t_supply + 1n} {vdd + supply_step})

Ibias vdd ibias 100u
Vdivider_p wave_p divider_p 0
Vdivider_n wave_n divider_n 0
Xdivider divider_p divider_n vdd ibias vdd 0 div_out vco_div4
Xclock_load clock_load div_out vdd 0 sg13g2_inv_1

Vcode0_p wave_p code0_p 0
Vcode0_n wave_n code0_n 0
Xcode0 code0_p code0_n 0 0 0 0 vdd 0 vco_bank

Vcode3_p wave_p code3_p 0
Vcode3_n wave_n code3_n 0
Xcode3 code3_p code3_n 0 0 vdd vdd vdd 0 vco_bank

Vcode5_p wave_p code5_p 0
Vcode5_n wave_n code5_n 0
Xcode5 code5_p code5_n 0 vdd 0 vdd vdd 0 vco_bank

Vcode6_p wave_p code6_p 0
Vcode6_n wave_n code6_n 0
Xcode6 code6_p code6_n 0 vdd vdd 0 vdd 0 vco_bank

Vcode9_p wave_p code9_p 0
Vcode9_n wave_n code9_n 0
Xcode9 code9_p code9_n vdd 0 0 vdd vdd 0 vco_bank

Vcode10_p wave_p code10_p 0
Vcode10_n wave_n code10_n 0
Xcode10 code10_p code10_n vdd 0 vdd 0 vdd 0 vco_bank

Vcode12_p wave_p code12_p 0
Vcode12_n wave_n code12_n 0
Xcode12 code12_p code12_n vdd vdd 0 0 vdd 0 vco_bank

Vcode15_p wave_p code15_p 0
Vcode15_n wave_n code15_n 0
Xcode15 code15_p code15_n vdd vdd vdd vdd vdd 0 vco_bank

.control
set wr_vecnames
set wr_singlescale
set numdgt=14
save v(wave_p) v(wave_n) i(Vdivider_p) i(Vdivider_n) i(Vcode0_p) i(Vcode0_n) i(Vcode3_p) i(Vcode3_n) i(Vcode5_p) i(Vcode5_n) i(Vcode6_p) i(Vcode6_n) i(Vcode9_p) i(Vcode9_n) i(Vcode10_p) i(Vcode10_n) i(Vcode12_p) i(Vcode12_n) i(Vcode15_p) i(Vcode15_n)
tran 10p $&t_stop 0 10p
let vd = v(wave_p) - v(wave_n)
let divider = (i(Vdivider_p) - i(Vdivider_n)) / 2
let code0 = (i(Vcode0_p) - i(Vcode0_n)) / 2
let code3 = (i(Vcode3_p) - i(Vcode3_n)) / 2
let code5 = (i(Vcode5_p) - i(Vcode5_n)) / 2
let code6 = (i(Vcode6_p) - i(Vcode6_n)) / 2
let code9 = (i(Vcode9_p) - i(Vcode9_n)) / 2
let code10 = (i(Vcode10_p) - i(Vcode10_n)) / 2
let code12 = (i(Vcode12_p) - i(Vcode12_n)) / 2
let code15 = (i(Vcode15_p) - i(Vcode15_n)) / 2
wrdata model_fit_bank.data vd divider code0 code3 code5 code6 code9 code10 code12 code15
.endc

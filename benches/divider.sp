Divider alone, stepped in amplitude and frequency

.option method=trap reltol=2e-3

* power the block alone on vdd, the bench's helpers on vdig
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Ven en 0 pwl(0 0 20n 0 20.1n {vdd})

* source the bias from a PMOS mirror that starts after en, as the tail block does
Iref ref_diode 0 pwl(0 0 20n 0 50n 100u)
Xref_diode ref_diode ref_diode vdig vdig sg13_lv_pmos w=8u l=1u ng=2
Xref_out ibias ref_diode vdig vdig sg13_lv_pmos w=8u l=1u ng=2

* drive the inputs like the tank, 200 ohm a side
* The common mode rises to 0.5 V after enable, as the tank's does. The amplitude
* and frequency steps fall on multiples of 20 ns, where both sines cross zero.
.func cm(t) {t < 20n ? 0 : (t < 40n ? 0.5 * (t - 20n) / 20n : 0.5)}
.func amp(t) {t < 320n ? 0.45 : 1.4}
.func freq(t) {(t < 220n || t >= 420n) ? 800meg : 1050meg}
Btank_p tank_p 0 V = cm(time) + 0.25 * amp(time) * sin(2 * pi * freq(time) * time)
Btank_n tank_n 0 V = cm(time) - 0.25 * amp(time) * sin(2 * pi * freq(time) * time)
Rsource_p tank_p inp 200
Rsource_n tank_n inn 200

Xdiv inp inn en ibias vdd 0 div_out vco_div4
Xclock_load clock_load div_out vdig 0 sg13g2_inv_1

* tip the divider out of its balanced state
* A symmetric divider can keep its balanced state in simulation. The pulse
* comes once the bias is up and leaves a 2 mV offset on one master node.
Ikick 0 xdiv.master1_p pwl(0 0 60n 0 61n 2u 65n 2u 66n 0)

.control
save v(div_out) v(inp) v(inn) v(vdd) i(vdd)
tran 10p 520n 0 25p

* mark div_out high or low, its rising edges and the time steps
* Each count starts half an output period after the case's first divided edge
* and spans whole output periods, so no edge falls near either end of it.
let high = v(div_out) gt (v(vdd)[0] / 2)
let samples = length(high)
let rising = (high[1, samples - 1] - high[0, samples - 2]) gt 0.5
let after = time[1, samples - 1]
let intervals = samples - 1
let step = time[1, samples - 1] - time[0, samples - 2]
let high_steps = high[1, samples - 1] * step
let charge_steps = -i(vdd)[1, samples - 1] * step
let swing = v(inp) - v(inn)
let swing = swing[1, samples - 1]

* check the disabled state before the enable edge
let inside = (after gt 5n) * (after le 20n)
let supply_ua_off = 1e6 * mean(charge_steps * inside) * intervals / 15n
let div_out_off = vecmax(v(div_out)[0, samples - 2] * inside)
print supply_ua_off div_out_off

* count the 0.45 Vpp, 800 MHz case from 100 ns after enable
let inside = (after gt 120n) * (after le 200n)
let edge_times = after * rising * (after gt 120n) + 1 * (1 - rising * (after gt 120n))
let period = 4 / 800e6
let start = vecmin(edge_times) + period / 2
let counted = (after gt start) * (after le start + 15 * period)
let edges_low_800 = mean(rising * counted) * intervals
let expected_low_800 = 15
let divides_low_800 = abs(edges_low_800 - expected_low_800) lt 0.5
let duty_low_800 = mean(high_steps * inside) * intervals / 80n
let supply_ma_low_800 = 1e3 * mean(charge_steps * inside) * intervals / 80n
let swing_low_800 = vecmax(swing * inside) - vecmin(swing * inside)
print edges_low_800 expected_low_800 divides_low_800 duty_low_800 supply_ma_low_800 swing_low_800

* count the 0.45 Vpp, 1050 MHz case
let inside = (after gt 240n) * (after le 320n)
let edge_times = after * rising * (after gt 236n) + 1 * (1 - rising * (after gt 236n))
let period = 4 / 1050e6
let start = vecmin(edge_times) + period / 2
let counted = (after gt start) * (after le start + 20 * period)
let edges_low_1050 = mean(rising * counted) * intervals
let expected_low_1050 = 20
let divides_low_1050 = abs(edges_low_1050 - expected_low_1050) lt 0.5
let duty_low_1050 = mean(high_steps * inside) * intervals / 80n
let supply_ma_low_1050 = 1e3 * mean(charge_steps * inside) * intervals / 80n
let swing_low_1050 = vecmax(swing * inside) - vecmin(swing * inside)
print edges_low_1050 expected_low_1050 divides_low_1050 duty_low_1050 supply_ma_low_1050 swing_low_1050

* count the 1.4 Vpp, 1050 MHz case
let inside = (after gt 340n) * (after le 420n)
let edge_times = after * rising * (after gt 336n) + 1 * (1 - rising * (after gt 336n))
let period = 4 / 1050e6
let start = vecmin(edge_times) + period / 2
let counted = (after gt start) * (after le start + 20 * period)
let edges_high_1050 = mean(rising * counted) * intervals
let expected_high_1050 = 20
let divides_high_1050 = abs(edges_high_1050 - expected_high_1050) lt 0.5
let duty_high_1050 = mean(high_steps * inside) * intervals / 80n
let supply_ma_high_1050 = 1e3 * mean(charge_steps * inside) * intervals / 80n
let swing_high_1050 = vecmax(swing * inside) - vecmin(swing * inside)
print edges_high_1050 expected_high_1050 divides_high_1050 duty_high_1050 supply_ma_high_1050 swing_high_1050

* count the 1.4 Vpp, 800 MHz case
let inside = (after gt 440n) * (after le 520n)
let edge_times = after * rising * (after gt 436n) + 1 * (1 - rising * (after gt 436n))
let period = 4 / 800e6
let start = vecmin(edge_times) + period / 2
let counted = (after gt start) * (after le start + 15 * period)
let edges_high_800 = mean(rising * counted) * intervals
let expected_high_800 = 15
let divides_high_800 = abs(edges_high_800 - expected_high_800) lt 0.5
let duty_high_800 = mean(high_steps * inside) * intervals / 80n
let supply_ma_high_800 = 1e3 * mean(charge_steps * inside) * intervals / 80n
let swing_high_800 = vecmax(swing * inside) - vecmin(swing * inside)
print edges_high_800 expected_high_800 divides_high_800 duty_high_800 supply_ma_high_800 swing_high_800
.endc

.end

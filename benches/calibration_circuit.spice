* Whole circuit with the band search in d_cosim

.include design/vco_osc.spice
.include benches/startup_noise.spice
.include benches/time_step.spice
.include benches/lo_load.spice
.option method=trap reltol=2e-3

Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}

* feed the logic's own inputs digitally
* The reference, reset and range reach only the band search, so they enter its
* bridge directly with 100 ps edges. Kit cells sit only where a signal enters an
* analog block (en) or leaves one (div_out).
Vref ref_pin 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
Vreset reset_pin 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 12n 0 12.1n {vdd})
Vrange range_pin 0 {vdd*high_side}

* raise cal_start with en, from the same kit cell
Ven en_source 0 pwl(0 0 20n 0 20.1n {vdd})
Xen_driver en en_source vdig 0 sg13g2_buf_1

* band search
Aadc [ref_pin reset_pin en range_pin clock_pin] [ref_d reset_d start_d range_d clock_d] to_digital
Alogic [ref_d reset_d start_d range_d clock_d] [code3_d code2_d code1_d code0_d done_d fail_d] logic
Adac [code3_d code2_d code1_d code0_d done_d fail_d] [code3 code2 code1 code0 cal_done cal_fail] to_analog
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/band_search.vvp"]

* drive the bank code through a real source impedance
Rsource_b3 code3 b3 1k
Rsource_b2 code2 b2 1k
Rsource_b1 code1 b1 1k
Rsource_b0 code0 b0 1k

* hold the trim at its default, 100, through a real source impedance
Rsource_trim2 vdig trim2 1k
Rsource_trim1 0 trim1 1k
Rsource_trim0 0 trim0 1k

* hold vtune at 0.6 V through the loop filter
Vtune tune_source 0 0.6
Rloop tune_source vtune 1k
Cloop vtune 0 20p

Xosc vdd 0 en vtune trim2 trim1 trim0 b3 b2 b1 b0 outp outn div_out vco_osc

* loads: LO buffer and the counter's clock input, a kit inverter
Xlo_load outp outn lo_load
Xclock_load clock_pin div_out vdig 0 sg13g2_inv_1

* start from seeded noise, never from an initial condition
Xnoise outp outn startup_noise

* tip the divider out of its balanced state once the tank swings
* The divider is symmetric, so a noiseless simulation could leave it balanced.
Ikick 0 xosc.xdiv.master1_p pwl(0 0 200n 0 201n 2u 300n 2u 301n 0)

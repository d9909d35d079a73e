Supply pushing at code 8 and 0.6 V tune

.include design/vco_osc.spice
.include benches/harness.spice
.include benches/startup_noise.spice
.option method=trap reltol=2e-3

* after start-up, hold the supply 25 mV low, 25 mV high, then 25 mV low again, 100 ns each
Vdd vdd 0 pwl(0 {vdd} 300n {vdd} 301n {vdd-0.025} 400n {vdd-0.025} 401n {vdd+0.025} 500n {vdd+0.025} 501n {vdd-0.025})
Vdig vdig 0 {vdd}
Ven en_in 0 pwl(0 0 20n 0 20.1n {vdd})
Vtune tune_in 0 0.6
Vb3 b3_in 0 {vdd}
Vb2 b2_in 0 0
Vb1 b1_in 0 0
Vb0 b0_in 0 0
Xbench vdd vdig en_in tune_in b3_in b2_in b1_in b0_in outp outn div_out en b3 b2 b1 b0 vtune osc_harness

.control
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(vdd)
tran 10p 600n 0 $&max_step
let vd = v(outp) - v(outn)
wrdata pushing.data vd v(vdd)
.endc

.end

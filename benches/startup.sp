Oscillator start-up at codes 0 and 15

.include design/vco_osc.spice
.include benches/harness.spice
.include benches/startup_noise.spice
.option method=trap reltol=2e-3
.param code_bits=0

Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Ven en_in 0 pwl(0 0 20n 0 20.1n {vdd})
Vtune tune_in 0 0.6
Vb3 b3_in 0 {vdd*code_bits}
Vb2 b2_in 0 {vdd*code_bits}
Vb1 b1_in 0 {vdd*code_bits}
Vb0 b0_in 0 {vdd*code_bits}
Xbench vdd vdig en_in tune_in b3_in b2_in b1_in b0_in outp outn div_out en b3 b2 b1 b0 vtune osc_harness

.control
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(en)

* run code 0, then code 15
tran 10p 180n 0 $&max_step
let vd = v(outp) - v(outn)
wrdata startup_code0.data vd v(en)

alterparam code_bits=1
reset
tran 10p 180n 0 $&max_step
let vd = v(outp) - v(outn)
wrdata startup_code15.data vd v(en)
.endc

.end

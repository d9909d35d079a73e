Tuning range of every code over 0.2 to 1.0 V

.include design/vco_osc.spice
.include benches/harness.spice
.include benches/startup_noise.spice
.option method=trap reltol=2e-3

Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Ven en_in 0 pwl(0 0 20n 0 20.1n {vdd})

* hold code 0 through start-up and after each tune step, then step the code every dwell
.param hold=400n retune=200n dwell=50n
.param first_end={hold+15*dwell} second_end={first_end+retune+15*dwell}
.csparam stop={second_end+retune+15*dwell}
Vtune tune_in 0 pwl(0 0.2 {first_end} 0.2 {first_end+0.1n} 0.6 {second_end} 0.6 {second_end+0.1n} 1.0)
Vb0a b0_in b0_m1 pulse(0 {vdd} {hold} 100p 100p {dwell-0.1n} {2*dwell} 8)
Vb0b b0_m1 b0_m2 pulse(0 {vdd} {first_end+retune} 100p 100p {dwell-0.1n} {2*dwell} 8)
Vb0c b0_m2 0 pulse(0 {vdd} {second_end+retune} 100p 100p {dwell-0.1n} {2*dwell} 8)
Vb1a b1_in b1_m1 pulse(0 {vdd} {hold+dwell} 100p 100p {2*dwell-0.1n} {4*dwell} 4)
Vb1b b1_m1 b1_m2 pulse(0 {vdd} {first_end+retune+dwell} 100p 100p {2*dwell-0.1n} {4*dwell} 4)
Vb1c b1_m2 0 pulse(0 {vdd} {second_end+retune+dwell} 100p 100p {2*dwell-0.1n} {4*dwell} 4)
Vb2a b2_in b2_m1 pulse(0 {vdd} {hold+3*dwell} 100p 100p {4*dwell-0.1n} {8*dwell} 2)
Vb2b b2_m1 b2_m2 pulse(0 {vdd} {first_end+retune+3*dwell} 100p 100p {4*dwell-0.1n} {8*dwell} 2)
Vb2c b2_m2 0 pulse(0 {vdd} {second_end+retune+3*dwell} 100p 100p {4*dwell-0.1n} {8*dwell} 2)
Vb3a b3_in b3_m1 pulse(0 {vdd} {hold+7*dwell} 100p 100p {8*dwell-0.1n} {16*dwell} 1)
Vb3b b3_m1 b3_m2 pulse(0 {vdd} {first_end+retune+7*dwell} 100p 100p {8*dwell-0.1n} {16*dwell} 1)
Vb3c b3_m2 0 pulse(0 {vdd} {second_end+retune+7*dwell} 100p 100p {8*dwell-0.1n} {16*dwell} 1)
Xbench vdd vdig en_in tune_in b3_in b2_in b1_in b0_in outp outn div_out en b3 b2 b1 b0 vtune osc_harness

.control
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(tune_in) v(b0) v(b1) v(b2) v(b3)
tran 10p $&stop 0 $&max_step
let vd = v(outp) - v(outn)
wrdata tuning.data vd v(tune_in) v(b0) v(b1) v(b2) v(b3)
.endc

.end

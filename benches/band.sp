Band coverage at 0.6 V tune

.include design/vco_osc.spice
.include benches/harness.spice
.include benches/startup_noise.spice
.option method=trap reltol=2e-3


Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Ven en_in 0 pwl(0 0 20n 0 20.1n {vdd})
Vtune tune_in 0 0.6

* hold code 0 through start-up, then step the code every dwell
.param hold=400n dwell=60n
.csparam stop={hold+15*dwell}
Vb0 b0_in 0 pulse(0 {vdd} {hold} 100p 100p {dwell-0.1n} {2*dwell} 8)
Vb1 b1_in 0 pulse(0 {vdd} {hold+dwell} 100p 100p {2*dwell-0.1n} {4*dwell} 4)
Vb2 b2_in 0 pulse(0 {vdd} {hold+3*dwell} 100p 100p {4*dwell-0.1n} {8*dwell} 2)
Vb3 b3_in 0 pulse(0 {vdd} {hold+7*dwell} 100p 100p {8*dwell-0.1n} {16*dwell} 1)
Xbench vdd vdig en_in tune_in b3_in b2_in b1_in b0_in outp outn div_out en b3 b2 b1 b0 vtune osc_harness

.control
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(b0) v(b1) v(b2) v(b3)
tran 10p $&stop 0 $&max_step
let vd = v(outp) - v(outn)
wrdata band.data vd v(b0) v(b1) v(b2) v(b3)
.endc

.end

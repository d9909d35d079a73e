Band coverage at 0.6 V tune

.include design/vco_osc.spice
.include benches/harness.spice
.include benches/startup_noise.spice
.option method=trap reltol=2e-3

* time step limit, halved by the step-halving run
.param time_step=25p
.csparam max_step={time_step}

Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Ven en_in 0 pwl(0 0 20n 0 20.1n {vdd})
Vtune tune_in 0 0.6

* step the code every 60 ns from 400 ns, code 0 through start-up
Vb0 b0_in 0 pulse(0 {vdd} 400n 100p 100p 59.9n 120n 8)
Vb1 b1_in 0 pulse(0 {vdd} 460n 100p 100p 119.9n 240n 4)
Vb2 b2_in 0 pulse(0 {vdd} 580n 100p 100p 239.9n 480n 2)
Vb3 b3_in 0 pulse(0 {vdd} 820n 100p 100p 479.9n 960n 1)
Xbench vdd vdig en_in tune_in b3_in b2_in b1_in b0_in outp outn div_out en b3 b2 b1 b0 vtune osc_harness

.control
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(b0) v(b1) v(b2) v(b3)
tran 10p 1300n 0 $&max_step
let vd = v(outp) - v(outn)
wrdata band.data vd v(b0) v(b1) v(b2) v(b3)
.endc

.end

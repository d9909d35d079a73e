Calibration of the whole circuit with the band search in d_cosim

.include benches/calibration_circuit.spice

.control
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(b0) v(b1) v(b2) v(b3) v(cal_done) v(cal_fail)

* keep only the window after the search, which ends near 8.46 us
tran 10p 8.7u 8.55u $&max_step
let vd = v(outp) - v(outn)
wrdata calibration.data vd v(b0) v(b1) v(b2) v(b3) v(cal_done) v(cal_fail)
.endc

.end

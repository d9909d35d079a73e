Run time of one microsecond of the whole circuit

.include benches/calibration_circuit.spice
.param high_side=0

.control
save v(outp) v(outn)
tran 10p 1u 0.9u $&max_step
let vd = v(outp) - v(outn)
meas tran swing_vpp pp vd from=0.9u to=1u
rusage all
.endc

.end

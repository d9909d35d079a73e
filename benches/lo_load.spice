* LO buffer load

* The mixer's LO buffer, 60 fF on each tank node. Its own subcircuit, so that
* the model's fit takes the same load as the oscillator benches.
.subckt lo_load outp outn
Clo_p outp 0 60f
Clo_n outn 0 60f
.ends lo_load

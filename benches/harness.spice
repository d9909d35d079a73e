* Oscillator bench harness

.include benches/time_step.spice
.include benches/lo_load.spice

* A kit cell drives the enable from its own supply (vdig), so the oscillator's
* supply current excludes it. The code and trim come through 1 kohm, a real
* source impedance, to keep the transistor count of long sweeps down. vtune
* comes through the loop filter (1 kohm into 20 pF), the LO buffer loads each
* tank node with 60 fF and the counter's clock input is a kit inverter.
.subckt osc_harness vdd vdig en_in tune_in b3_in b2_in b1_in b0_in outp outn div_out en b3 b2 b1 b0 vtune

* buffer the enable and feed the bank code
Xbuf_en en en_in vdig 0 sg13g2_buf_1
Rsource_b3 b3_in b3 1k
Rsource_b2 b2_in b2 1k
Rsource_b1 b1_in b1 1k
Rsource_b0 b0_in b0 1k

* hold the trim at its default, 100
Rsource_trim2 vdig trim2 1k
Rsource_trim1 0 trim1 1k
Rsource_trim0 0 trim0 1k

* loop filter
Rloop tune_in vtune 1k
Cloop vtune 0 20p

Xosc vdd 0 en vtune trim2 trim1 trim0 b3 b2 b1 b0 outp outn div_out vco_osc

* loads
Xlo_load outp outn lo_load
Xclock_load clock_load div_out vdig 0 sg13g2_inv_1

* start from seeded noise, never from an initial condition
Xnoise outp outn startup_noise

* tip the divider out of its balanced state once the tank swings
* The divider is symmetric, so a noiseless simulation could leave it balanced.
Ikick 0 xosc.xdiv.master1_p pwl(0 0 200n 0 201n 2u 300n 2u 301n 0)

.ends osc_harness

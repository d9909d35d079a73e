* Tuning varactors

* PMOS inversion-mode varactors with source, drain and n-well on vtune, so the
* well never sees vdd and the curve does not move with the supply. The gates are
* AC-coupled to the tank and sit at vbvar, which tracks the PMOS threshold, so
* 0.6 V tune stays near the middle of the curve. Capacitance rises with vtune,
* so frequency falls as vtune rises.
.subckt vco_var outp outn vtune vbvar vss

* couple the tank to the gates
* 3 x 70/70: 22 pF a side, three times the varactor's largest value, so the
* range holds 0.78 pF each way at ff_hot and MIM is a sixth of the varactor's
* capacitance at 0.6 V
XCp1 outp gatep cap_cmim w=70u l=70u
XCp2 outp gatep cap_cmim w=70u l=70u
XCp3 outp gatep cap_cmim w=70u l=70u
XCn1 outn gaten cap_cmim w=70u l=70u
XCn2 outn gaten cap_cmim w=70u l=70u
XCn3 outn gaten cap_cmim w=70u l=70u

* varactors
* 600/1: 7.5 pF inverted, 1.9 pF depleted; L = 1 um keeps |Vt| near 0.35 V
XMvp vtune gatep vtune vtune sg13_lv_pmos w=600u l=1u ng=60
XMvn vtune gaten vtune vtune sg13_lv_pmos w=600u l=1u ng=60

* bias the gates
* 1/5.8: 1.5 kohm, 40 ns with 26 pF, loads the tank with 4.3 kohm
* differential. The gates must follow the overshoot of vbvar after enable well
* inside the 400 ns that the benches hold code 0.
XRbp vbvar gatep vss rppd w=1u l=5.8u
XRbn vbvar gaten vss rppd w=1u l=5.8u

.ends vco_var

* Oscillator analog top

.subckt vco_osc vdd vss en vtune trim2 trim1 trim0 b3 b2 b1 b0 outp outn div_out

Xtail vdd vss en trim2 trim1 trim0 vtail vbp ibias_div vbvar vco_tail
Xcore outp outn vtail vbp vss vco_core
Xcoil coil_p coil_n coil_4n
Xbank outp outn b3 b2 b1 b0 vdd vss vco_bank
Xvar outp outn vtune vbvar vss vco_var
Xdiv outp outn en ibias_div vdd vss div_out vco_div4
Xroute outp outn coil_p coil_n vss vco_route

* Bias wiring, estimated
* The bias runs between the blocks are short.
Cwire_vtail vtail vss 40f
Cwire_vbp vbp vss 20f
Cwire_vbvar vbvar vss 40f
Cwire_ibias ibias_div vss 20f
Cwire_vtune vtune vss 40f

.ends vco_osc

* Tank route to the coil and its loads, estimated
* Core, bank and varactors are drawn and extracted with capacitance only. The
* top-level tank route is taken as 400 um of 20 um TopMetal2 a side (0.0145
* ohm/sq, 3.23 aF/um2 and 41.8 aF/um of edge in the kit's LEF), with the bank
* next to the coil so that the whole tank current flows through about 200 um of
* it: 0.15 ohm. The drawn tank buses of the core (0.36 ohm) and the bank (0.064
* ohm, both from layout/draw.py) carry only their blocks' share of that current
* and add about 0.05 ohm. It is a subcircuit of its own, so that the model's
* fit can take it alone.
.subckt vco_route outp outn coil_p coil_n vss
Rroute_p outp coil_p 0.2
Rroute_n outn coil_n 0.2
Cwire_outp outp vss 60f
Cwire_outn outn vss 60f
.ends vco_route

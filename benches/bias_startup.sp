Bias start-up from the dead state

.include benches/time_step.spice
.include benches/lo_load.spice
.option method=trap reltol=2e-3

* The oscillator's blocks wired as in vco_osc, with a current sense in the tail
* and no start-up noise, so the reference must start by its own circuit.
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Ven en_in 0 pwl(0 0 20n 0 20.1n {vdd})
Vtune tune_in 0 0.6
Xbuf_en en en_in vdig 0 sg13g2_buf_1
Xtie_trim2 trim2 vdig 0 sg13g2_tiehi
Xtie_trim1 trim1 vdig 0 sg13g2_tielo
Xtie_trim0 trim0 vdig 0 sg13g2_tielo
Xtie_code code_low vdig 0 sg13g2_tielo
Rloop tune_in vtune 1k
Cloop vtune 0 20p

Xtail vdd 0 en trim2 trim1 trim0 vtail_out vbp ibias_div vbvar vco_tail
Vsense vtail_out vtail 0
Xcore outp outn vtail vbp 0 vco_core
Xcoil outp outn coil_4n
Xbank outp outn code_low code_low code_low code_low vdd 0 vco_bank
Xvar outp outn vtune vbvar 0 vco_var
Xdiv outp outn en ibias_div vdd 0 div_out vco_div4
Xlo_load outp outn lo_load
Xclock_load clock_load div_out vdig 0 sg13g2_inv_1

.control
set wr_vecnames
set wr_singlescale
save i(vsense) v(en)
tran 10p 300n 0 $&max_step
wrdata bias_startup.data i(vsense) v(en)
.endc

.end

Tail headroom while oscillating, codes 0 and 15

.include design/vco_osc.spice
.include benches/harness.spice
.include benches/startup_noise.spice
.option method=trap reltol=2e-3
.param code_bits=0

* The margins are V_DS - V_DSAT of the tail switch, the tail cascode and the
* cascode over the master's sinks, taken as the minimum over the last 40 ns, so
* the second harmonic on vtail counts. The trim segments sit under the sink
* cascode at a fixed V_DS, so its margin is the one that decides their current.
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Ven en_in 0 pwl(0 0 20n 0 20.1n {vdd})
Vtune tune_in 0 0.6
Vb3 b3_in 0 {vdd*code_bits}
Vb2 b2_in 0 {vdd*code_bits}
Vb1 b1_in 0 {vdd*code_bits}
Vb0 b0_in 0 {vdd*code_bits}
Xbench vdd vdig en_in tune_in b3_in b2_in b1_in b0_in outp outn div_out en b3 b2 b1 b0 vtune osc_harness

.control
* run code 0, then code 15; reset drops the device vectors, so save them each time
foreach code 0 15
  if $code = 15
    alterparam code_bits=1
    reset
  end
  save v(outp) v(outn) v(xbench.xosc.vtail)
+ @n.xbench.xosc.xtail.xtail_switch.nsg13_lv_pmos[vds] @n.xbench.xosc.xtail.xtail_switch.nsg13_lv_pmos[vdss]
+ @n.xbench.xosc.xtail.xtail_switch.nsg13_lv_pmos[ids]
+ @n.xbench.xosc.xtail.xtail_cascode.nsg13_lv_pmos[vds] @n.xbench.xosc.xtail.xtail_cascode.nsg13_lv_pmos[vdss]
+ @n.xbench.xosc.xtail.xsink_cascode.nsg13_lv_nmos[vds] @n.xbench.xosc.xtail.xsink_cascode.nsg13_lv_nmos[vdss]
  tran 10p 300n 0 $&max_step
  let vd = v(outp) - v(outn)
  let vtail = v(xbench.xosc.vtail)
  let tail_ma = 1000 * abs(@n.xbench.xosc.xtail.xtail_switch.nsg13_lv_pmos[ids])
  let switch = abs(@n.xbench.xosc.xtail.xtail_switch.nsg13_lv_pmos[vds]) - abs(@n.xbench.xosc.xtail.xtail_switch.nsg13_lv_pmos[vdss])
  let cascode = abs(@n.xbench.xosc.xtail.xtail_cascode.nsg13_lv_pmos[vds]) - abs(@n.xbench.xosc.xtail.xtail_cascode.nsg13_lv_pmos[vdss])
  let sink = abs(@n.xbench.xosc.xtail.xsink_cascode.nsg13_lv_nmos[vds]) - abs(@n.xbench.xosc.xtail.xsink_cascode.nsg13_lv_nmos[vdss])
  meas tran swing_max max vd from=260n to=300n
  meas tran swing_min min vd from=260n to=300n
  meas tran vtail_avg avg vtail from=260n to=300n
  meas tran vtail_peak max vtail from=260n to=300n
  meas tran tail_avg avg tail_ma from=260n to=300n
  meas tran switch_low min switch from=260n to=300n
  meas tran cascode_low min cascode from=260n to=300n
  meas tran sink_low min sink from=260n to=300n
  let swing_code{$code}_vpp = swing_max - swing_min
  let vtail_code{$code}_v = vtail_avg
  let vtail_peak_code{$code}_v = vtail_peak
  let tail_code{$code}_ma = tail_avg
  let switch_margin_code{$code}_v = switch_low
  let cascode_margin_code{$code}_v = cascode_low
  let sink_margin_code{$code}_v = sink_low
  print swing_code{$code}_vpp vtail_code{$code}_v vtail_peak_code{$code}_v tail_code{$code}_ma
  print switch_margin_code{$code}_v cascode_margin_code{$code}_v sink_margin_code{$code}_v
end
.endc

.end

Tank capacitance by type at 915 MHz

* The probes sit at the tank's mean level while it oscillates (0.35 V), not
* at the 0.55 V rest point, because the junction padding follows that level.
.option method=gear
.param level=0.35 wire=60f lo_load=60f route=0.2

* bias from the real tail
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vtune vtune 0 0.6
Vlow low 0 0
Xtail vdd 0 en vdd 0 0 vtail vbp ibias_div vbvar vco_tail
Xdivider_load ibias_div ibias_div 0 0 sg13_lv_nmos w=8u l=0.5u ng=4

* probe each block alone
Vcore_p core_p 0 dc {level} ac 0.5
Vcore_n core_n 0 dc {level} ac -0.5
Xcore core_p core_n vtail vbp 0 vco_core

Voff_p off_p 0 dc {level} ac 0.5
Voff_n off_n 0 dc {level} ac -0.5
Xbank_off off_p off_n low low low low vdd 0 vco_bank

Von_p on_p 0 dc {level} ac 0.5
Von_n on_n 0 dc {level} ac -0.5
Xbank_on on_p on_n vdd vdd vdd vdd vdd 0 vco_bank

Vvar_p var_p 0 dc {level} ac 0.5
Vvar_n var_n 0 dc {level} ac -0.5
Xvar var_p var_n vtune vbvar 0 vco_var

Vdiv_p div_p 0 dc {level} ac 0.5
Vdiv_n div_n 0 dc {level} ac -0.5
Xdiv div_p div_n en ibias_div vdd 0 div_out vco_div4

* coil with the route estimate of vco_osc, for the tank's loss
Vcoil_p coil_p 0 dc {level} ac 0.5
Vcoil_n coil_n 0 dc {level} ac -0.5
Rroute_p coil_p coil_route_p {route}
Rroute_n coil_n coil_route_n {route}
Xcoil coil_route_p coil_route_n coil_4n

* wire estimate of vco_osc and the LO buffer load of the benches
Vwire_p wire_p 0 dc {level} ac 0.5
Vwire_n wire_n 0 dc {level} ac -0.5
Cwire_p wire_p 0 {wire}
Cwire_n wire_n 0 {wire}
Vload_p load_p 0 dc {level} ac 0.5
Vload_n load_n 0 dc {level} ac -0.5
Cload_p load_p 0 {lo_load}
Cload_n load_n 0 {lo_load}

.control
define cpf(current) 1e12 * imag(-current) / (2 * pi * 915e6)
define gms(current) 1e3 * real(-current)

* measure at the corner's own factors
ac lin 1 915meg 915meg

* loss of the tank without the core at code 15, against the core's negative conductance
let core_ms = -gms(i(vcore_p))
let rest_code15_ms = gms(i(von_p)) + gms(i(vvar_p)) + gms(i(vdiv_p)) + gms(i(vcoil_p))
let loop_gain_code15 = core_ms / rest_code15_ms
print core_ms rest_code15_ms loop_gain_code15
let core = cpf(i(vcore_p))
let bank0 = cpf(i(voff_p))
let bank15 = cpf(i(von_p))
let var = cpf(i(vvar_p))
let div = cpf(i(vdiv_p))
let wire = cpf(i(vwire_p))
let lo = cpf(i(vload_p))

* Split each block by type from .ac reruns after alterparam. A share is the
* block's slope against the kit's junction or MIM factor times the corner's own
* factor. Gate is the remainder, so it holds overlap and fringe capacitance too.

* rerun with every junction factor at 1.0, then at 1.1
alterparam sg13g2_lv_nmos_cjorbot = 1.0
alterparam sg13g2_lv_nmos_cjorsti = 1.0
alterparam sg13g2_lv_nmos_cjorgat = 1.0
alterparam sg13g2_lv_pmos_cjorbot = 1.0
alterparam sg13g2_lv_pmos_cjorsti = 1.0
alterparam sg13g2_lv_pmos_cjorgat = 1.0
reset
ac lin 1 915meg 915meg
let core = cpf(i(vcore_p))
let bank0 = cpf(i(voff_p))
let bank15 = cpf(i(von_p))
let var = cpf(i(vvar_p))
let div = cpf(i(vdiv_p))
alterparam sg13g2_lv_nmos_cjorbot = 1.1
alterparam sg13g2_lv_nmos_cjorsti = 1.1
alterparam sg13g2_lv_nmos_cjorgat = 1.1
alterparam sg13g2_lv_pmos_cjorbot = 1.1
alterparam sg13g2_lv_pmos_cjorsti = 1.1
alterparam sg13g2_lv_pmos_cjorgat = 1.1
reset
ac lin 1 915meg 915meg
let core = cpf(i(vcore_p))
let bank0 = cpf(i(voff_p))
let bank15 = cpf(i(von_p))
let var = cpf(i(vvar_p))
let div = cpf(i(vdiv_p))

* find the corner's junction factor from the core, whose junctions all sit in parallel
let junction_factor = 1 + 0.1 * (ac1.core - ac2.core) / (ac3.core - ac2.core)

* restore the junctions, then rerun with MIM at typical and 10 % over
alterparam sg13g2_lv_nmos_cjorbot = $&junction_factor
alterparam sg13g2_lv_nmos_cjorsti = $&junction_factor
alterparam sg13g2_lv_nmos_cjorgat = $&junction_factor
alterparam sg13g2_lv_pmos_cjorbot = $&junction_factor
alterparam sg13g2_lv_pmos_cjorsti = $&junction_factor
alterparam sg13g2_lv_pmos_cjorgat = $&junction_factor
alterparam cap_carea = 1.5e-15
reset
ac lin 1 915meg 915meg
let core = cpf(i(vcore_p))
let bank0 = cpf(i(voff_p))
let bank15 = cpf(i(von_p))
let var = cpf(i(vvar_p))
let div = cpf(i(vdiv_p))
alterparam cap_carea = 1.65e-15
reset
ac lin 1 915meg 915meg
let core = cpf(i(vcore_p))
let bank0 = cpf(i(voff_p))
let bank15 = cpf(i(von_p))
let var = cpf(i(vvar_p))
let div = cpf(i(vdiv_p))

* split each block: slope per unit factor plus the corner's offset from 1.0
let core_junction = ac1.core - ac2.core + (ac3.core - ac2.core) / 0.1
let off_junction = ac1.bank0 - ac2.bank0 + (ac3.bank0 - ac2.bank0) / 0.1
let on_junction = ac1.bank15 - ac2.bank15 + (ac3.bank15 - ac2.bank15) / 0.1
let var_junction = ac1.var - ac2.var + (ac3.var - ac2.var) / 0.1
let div_junction = ac1.div - ac2.div + (ac3.div - ac2.div) / 0.1
let core_mim = ac1.core - ac4.core + (ac5.core - ac4.core) / 0.1
let off_mim = ac1.bank0 - ac4.bank0 + (ac5.bank0 - ac4.bank0) / 0.1
let on_mim = ac1.bank15 - ac4.bank15 + (ac5.bank15 - ac4.bank15) / 0.1
let var_mim = ac1.var - ac4.var + (ac5.var - ac4.var) / 0.1
let div_mim = ac1.div - ac4.div + (ac5.div - ac4.div) / 0.1

* sum the tank at code 0 and code 15
let common = ac1.core + ac1.var + ac1.div + ac1.wire + ac1.lo
let tank_code0_pf = common + ac1.bank0
let tank_code15_pf = common + ac1.bank15
let common_junction = core_junction + var_junction + div_junction
let common_mim = core_mim + var_mim + div_mim
let junction_code0_pf = common_junction + off_junction
let junction_code15_pf = common_junction + on_junction
let mim_code0_pf = common_mim + off_mim
let mim_code15_pf = common_mim + on_mim
let wire_estimate_pf = ac1.wire + ac1.lo
let gate_code0_pf = tank_code0_pf - junction_code0_pf - mim_code0_pf - wire_estimate_pf
let gate_code15_pf = tank_code15_pf - junction_code15_pf - mim_code15_pf - wire_estimate_pf
let core_pf = ac1.core
let bank_code0_pf = ac1.bank0
let bank_code15_pf = ac1.bank15
let varactor_pf = ac1.var
let divider_pf = ac1.div
print tank_code0_pf gate_code0_pf junction_code0_pf mim_code0_pf wire_estimate_pf
print tank_code15_pf gate_code15_pf junction_code15_pf mim_code15_pf
let junction_factor = ac3.junction_factor
print core_pf bank_code0_pf bank_code15_pf varactor_pf divider_pf junction_factor
.endc

.end

Capacitor bank alone, differential capacitance of every code at 915 MHz

* Hold the tank nodes at the oscillator's common mode through 100 kohm, so the
* bank sees its operating bias, and drive the bits through 1 kohm.
Vcm cm 0 0.35
Rcm_p cm outp 100k
Rcm_n cm outn 100k
Iprobe outp outn dc 0 ac 1
Vb3 b3_in 0 0
Vb2 b2_in 0 0
Vb1 b1_in 0 0
Vb0 b0_in 0 0
Rb3 b3_in b3 1k
Rb2 b2_in b2 1k
Rb1 b1_in b1 1k
Rb0 b0_in b0 1k
Vdd vdd 0 {vdd}
.csparam vdd_level={vdd}
Xbank outp outn b3 b2 b1 b0 vdd 0 vco_bank

.control
* start every entry at -1, so a point that fails leaves a mark
let omega = 2 * pi * 915e6
let capacitance = vector(16) * 0 - 1
let conductance = vector(16) * 0 - 1

* sweep the code, one small-signal point each
let code = 0
while code < 16
  let level = vdd_level * (code - 2 * floor(code / 2))
  alter vb0 dc = $&level
  let level = vdd_level * (floor(code / 2) - 2 * floor(code / 4))
  alter vb1 dc = $&level
  let level = vdd_level * (floor(code / 4) - 2 * floor(code / 8))
  alter vb2 dc = $&level
  let level = vdd_level * floor(code / 8)
  alter vb3 dc = $&level
  ac lin 1 915e6 915e6
  let admittance = -1 / (v(outp) - v(outn))
  let capacitance[code] = imag(admittance) / omega
  let conductance[code] = real(admittance)
  let code = code + 1
end

* step size and worst deviation from the average step
let span = capacitance[15] - capacitance[0]
let lsb = span / 15
let worst = 0
let index = 0
while index < 15
  let deviation = abs((capacitance[index + 1] - capacitance[index]) / lsb - 1)
  if deviation > worst
    let worst = deviation
  end
  let index = index + 1
end
let lsb_ff = lsb * 1e15
let span_pf = span * 1e12
let code0_pf = capacitance[0] * 1e12
let dnl_lsb = worst
let q_code15 = omega * capacitance[15] / conductance[15]

* print only when every code gave a capacitance
if vecmin(capacitance) > 0
  print lsb_ff span_pf code0_pf dnl_lsb q_code15
else
  echo error: a code gave no capacitance
end
.endc

.end

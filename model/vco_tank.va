// Oscillator tank and core

`include "constants.vams"
`include "disciplines.vams"

module vco_tank(outp, outn, vtune, vdd, b3, b2, b1, b0);
  inout outp, outn;
  input vtune, vdd, b3, b2, b1, b0;
  electrical outp, outn, vtune, vdd, b3, b2, b1, b0;
  electrical coil, swing;

  // coil, route included
  parameter real l_coil = 4e-9 from (0:inf);
  parameter real r_coil = 2.3 from [0:inf);

  // swings of the fit, differential peak
  parameter real a_low = 0.5 from (0:inf);
  parameter real a_high = 0.8 from (0:inf);
  parameter real tau_swing = 10e-9 from (0:inf);

  // fixed tank: core, divider input, bank at code 0, LO load, wires
  parameter real c_fix_low = 4.6e-12 from [0:inf);
  parameter real c_fix_high = 4.6e-12 from [0:inf);
  parameter real g_fix_low = 0.0;
  parameter real g_fix_high = 0.0;
  parameter real c_fix_per_vdd = 0.0;

  // bank bits, on less off
  parameter real c_bit0_low = 0.11e-12;
  parameter real c_bit0_high = 0.11e-12;
  parameter real c_bit1_low = 0.22e-12;
  parameter real c_bit1_high = 0.22e-12;
  parameter real c_bit2_low = 0.44e-12;
  parameter real c_bit2_high = 0.44e-12;
  parameter real c_bit3_low = 0.88e-12;
  parameter real c_bit3_high = 0.88e-12;
  parameter real g_bit0_low = 0.0;
  parameter real g_bit0_high = 0.0;
  parameter real g_bit1_low = 0.0;
  parameter real g_bit1_high = 0.0;
  parameter real g_bit2_low = 0.0;
  parameter real g_bit2_high = 0.0;
  parameter real g_bit3_low = 0.0;
  parameter real g_bit3_high = 0.0;

  // varactor: mid + span * tanh((vtune - vbvar shift - centre) / width)
  parameter real var_mid_low = 1.8e-12;
  parameter real var_mid_high = 1.8e-12;
  parameter real var_span_low = 0.8e-12;
  parameter real var_span_high = 0.8e-12;
  parameter real var_centre_low = 0.6;
  parameter real var_centre_high = 0.6;
  parameter real var_width_low = 0.4 from (0:inf);
  parameter real var_width_high = 0.4 from (0:inf);
  parameter real g_var_low = 0.0;
  parameter real g_var_high = 0.0;
  parameter real vdd_fit = 1.2;
  parameter real vbvar_per_vdd = 0.0;

  // core: tanh pair, its current limit falling as the tail leaves saturation
  parameter real gm_core = 20e-3 from (0:inf);
  parameter real i_limit_low = 3e-3 from (0:inf);
  parameter real i_limit_high = 3e-3 from (0:inf);

  real v, share, bit0, bit1, bit2, bit3, tune;
  real c_bank, g_bank, c_var, c_tank, g_tank, i_limit;

  analog function real between;
    input low, high, share;
    real low, high, share;
    between = low + share * (high - low);
  endfunction

  analog function real level;
    input bit_volts, supply;
    real bit_volts, supply;
    level = 0.5 * (1.0 + tanh((bit_volts - 0.5 * supply) / 0.02));
  endfunction

  analog begin
    v = V(outp, outn);

    // swing from the rectified mean, clamped to the fitted range
    I(swing) <+ V(swing) - `M_PI / 2.0 * abs(v);
    I(swing) <+ ddt(tau_swing * V(swing));
    share = min(max((V(swing) - a_low) / (a_high - a_low), 0.0), 1.0);

    // bank code
    bit0 = level(V(b0), V(vdd));
    bit1 = level(V(b1), V(vdd));
    bit2 = level(V(b2), V(vdd));
    bit3 = level(V(b3), V(vdd));
    c_bank = bit0 * between(c_bit0_low, c_bit0_high, share)
           + bit1 * between(c_bit1_low, c_bit1_high, share)
           + bit2 * between(c_bit2_low, c_bit2_high, share)
           + bit3 * between(c_bit3_low, c_bit3_high, share);
    g_bank = bit0 * between(g_bit0_low, g_bit0_high, share)
           + bit1 * between(g_bit1_low, g_bit1_high, share)
           + bit2 * between(g_bit2_low, g_bit2_high, share)
           + bit3 * between(g_bit3_low, g_bit3_high, share);

    // varactor, moved by the supply through its gate bias
    tune = V(vtune) - vbvar_per_vdd * (V(vdd) - vdd_fit);
    c_var = between(var_mid_low, var_mid_high, share)
          + between(var_span_low, var_span_high, share)
            * tanh((tune - between(var_centre_low, var_centre_high, share))
                   / between(var_width_low, var_width_high, share));

    // tank, the fixed part moved by the supply through the core's bias and the bank's padding
    c_tank = between(c_fix_low, c_fix_high, share) + c_fix_per_vdd * (V(vdd) - vdd_fit) + c_bank + c_var;
    g_tank = between(g_fix_low, g_fix_high, share) + g_bank + between(g_var_low, g_var_high, share);
    I(outp, outn) <+ c_tank * ddt(v) + g_tank * v;

    // core
    i_limit = between(i_limit_low, i_limit_high, share);
    I(outp, outn) <+ -i_limit * tanh(gm_core * v / i_limit);

    // coil
    V(outp, coil) <+ l_coil * ddt(I(outp, coil));
    I(coil, outn) <+ V(coil, outn) / r_coil;
  end

endmodule

// kimo_channel behavioural model: string table, offset, adaptive slew, pole,
// release dead time, isolation leakage and the charge-share switch.
// Continuous-time only: every event is a smooth function of a node voltage,
// and every state is the voltage of an internal node.

`include "constants.vams"
`include "disciplines.vams"

// smooth logic threshold and code step
`define LOGIC(v, half) (0.5 * (1.0 + tanh(((v) - (half)) / logic_width)))
`define CODE_STEP(c, k) (0.5 * (1.0 + tanh(((c) - (k) + 0.5) / code_width)))

module kimo_channel_va(code0, code1, code2, code3, code4, code5, code6, code7,
                       iso, cs, out, nbr, vdd, vdd2, vss);
  input code0, code1, code2, code3, code4, code5, code6, code7, iso, cs, vdd;
  inout out, nbr, vdd2, vss;
  electrical code0, code1, code2, code3, code4, code5, code6, code7;
  electrical iso, cs, out, nbr, vdd, vdd2, vss;
  electrical slew_node, pole_node, boost_node, enable_node;

  // string table
  `include "kimo_channel_taps.vams"

  // offset, one value a code range
  parameter real offset_low = 0.0;
  parameter real offset_mid = 0.0;
  parameter real offset_high = 0.0;

  // large-signal slew and its boost
  parameter real slew_rise = 6e6 from (0:inf);
  parameter real slew_fall = 7e6 from (0:inf);
  parameter real slew_base_ratio = 0.4 from (0:1];
  parameter real boost_threshold = 0.3 from (0:inf);
  parameter real boost_width = 0.05 from (0:inf);
  parameter real boost_tau = 100e-9 from (0:inf);
  parameter real input_range = 0.2 from (0:inf);

  // small-signal pole
  parameter real pole_tau = 50e-9 from (0:inf);

  // release dead time
  parameter real dead_tau_rise = 100e-9 from (0:inf);
  parameter real dead_tau_fall = 10e-9 from (0:inf);

  // output, leakage and share switch
  parameter real output_resistance = 10.0 from (0:inf);
  parameter real leak_to_vdd2 = 1e-12 from [0:inf);
  parameter real leak_to_vss = 1e-12 from [0:inf);
  parameter real share_resistance = 1e3 from (0:inf);
  parameter real track_tau = 10e-9 from (0:inf);

  // smoothing
  parameter real logic_width = 0.05 from (0:inf);
  parameter real code_width = 0.05 from (0:inf);
  parameter real state_cap = 1e-12 from (0:inf);

  real half, code_value, target, error, isolated, sharing;
  real direction, slew_full, slew_rate, boost_demand, drive;

  analog begin
    // code and modes
    half = V(vdd, vss) / 2;
    code_value = `LOGIC(V(code0, vss), half) + 2 * `LOGIC(V(code1, vss), half)
               + 4 * `LOGIC(V(code2, vss), half) + 8 * `LOGIC(V(code3, vss), half)
               + 16 * `LOGIC(V(code4, vss), half) + 32 * `LOGIC(V(code5, vss), half)
               + 64 * `LOGIC(V(code6, vss), half) + 128 * `LOGIC(V(code7, vss), half);
    isolated = `LOGIC(V(iso, vss), half);
    sharing = `LOGIC(V(cs, vss), half);

    // target tap and offset
    `include "kimo_channel_select.vams"
    target = target + offset_low
           + (offset_mid - offset_low) * `CODE_STEP(code_value, 86)
           + (offset_high - offset_mid) * `CODE_STEP(code_value, 171);

    // slew: a tanh-limited current into an internal capacitance, whose
    // rate rises with the boost state
    error = target - V(pole_node, vss);
    direction = 0.5 * (1.0 + tanh(error / input_range));
    slew_full = slew_fall + (slew_rise - slew_fall) * direction;
    slew_rate = slew_full * (slew_base_ratio + (1.0 - slew_base_ratio) * V(boost_node, vss));
    drive = V(enable_node, vss) * slew_rate * tanh(error / input_range);
    I(slew_node, vss) <+ state_cap * ddt(V(slew_node, vss));
    I(slew_node, vss) <+ -state_cap * (1.0 - isolated) * drive;
    I(slew_node, vss) <+ -state_cap * isolated * V(out, slew_node) / track_tau;

    // boost state: on above the error threshold
    // It is not cut while isolated, so a release starts at the boosted rate, as
    // the transistors' release onto a falling step does.
    boost_demand = 0.5 * (1.0 + tanh((sqrt(error * error + 1e-6) - boost_threshold) / boost_width));
    I(boost_node, vss) <+ state_cap * ddt(V(boost_node, vss));
    I(boost_node, vss) <+ -state_cap * (boost_demand - V(boost_node, vss)) / boost_tau;

    // release dead time: a first-order enable on the slew current
    I(enable_node, vss) <+ state_cap * ddt(V(enable_node, vss));
    I(enable_node, vss) <+ -state_cap * (1.0 - isolated - V(enable_node, vss))
                          / (dead_tau_fall + (dead_tau_rise - dead_tau_fall) * direction);

    // linear pole
    I(pole_node, vss) <+ state_cap * ddt(V(pole_node, vss));
    I(pole_node, vss) <+ -state_cap * V(slew_node, pole_node) / pole_tau;

    // output stage, isolation leakage and share switch
    I(out, vss) <+ (1.0 - isolated) * V(out, pole_node) / output_resistance;
    I(out, vss) <+ isolated * (leak_to_vss * V(out, vss) - leak_to_vdd2 * V(vdd2, out));
    I(out, nbr) <+ sharing * V(out, nbr) / share_resistance;
  end
endmodule

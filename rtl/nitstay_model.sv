`timescale 1ns / 1ps

// defaults from the model testbench at the typical corner
module nitstay_model #(
    // q1 and the 1:8 pair
    parameter real vg0 = 1.1107,
    parameter real eta = 5.556,
    parameter real veb_27 = 0.70899,
    parameter real emission = 1.0172,
    parameter real ptat_n = 1.01308,
    parameter real ptat_n_tc1 = 2.97e-5,
    parameter real ptat_n_tc2 = 6.62e-8,
    parameter real ptat_n_current = 2.83e-3,

    // core resistors and the trim ladder
    parameter real ra_ohm = 161.7e3,
    parameter real r1_ohm = 21.56e3,
    parameter real unit_ohm = 201.1e3,

    // res_xhigh_po loses its temperature coefficient in ngspice, so the value that agrees with the
    // transistors is zero; the kit gives the body -1.47e-3 per K, which raises VREF by about 6 mV at 125 C
    parameter real resistor_tc = 0.0,

    // line term about the supply at which the core was fitted
    parameter real line_gain = 2.96e-4,
    parameter real supply_reference = 3.3,

    // reset comparator: VDD divider shares before and after release, VREF string taps by (code + 4) >> 3
    parameter real sense_rising = 0.18025,
    parameter real sense_falling = 0.18834,
    parameter real tap_m4 = 0.27222,
    parameter real tap_m3 = 0.26740,
    parameter real tap_m2 = 0.26167,
    parameter real tap_m1 = 0.25619,
    parameter real tap_0 = 0.25000,
    parameter real tap_1 = 0.24476,
    parameter real tap_2 = 0.24000,
    parameter real tap_3 = 0.23543,
    parameter real tap_4 = 0.23149,

    // forming, release hold and loader
    parameter real core_vdd_min = 1.55,
    parameter real form_us = 11.2,
    parameter real hold_us = 15.0,
    parameter real vddl_min = 0.8,
    parameter real slew_v_per_us = 0.03,
    parameter real clock_period_us = 1.0,
    parameter real loader_clocks = 18.0  // two synchroniser stages and sixteen counted clocks
) (
    input  real        vdd,
    input  real        vddl,
    input  real        temp,
    input  logic [5:0] trim,
    output real        vref,
    output logic       rstb,
    output real        startup_us
);

  localparam real BOLTZMANN_EV = 8.617333262e-5;
  localparam real ZERO_CELSIUS = 273.15;
  localparam real REFERENCE_KELVIN = 27.0 + ZERO_CELSIUS;
  localparam real NS_PER_US = 1000.0;
  localparam real NEVER = 1.0e30;
  localparam real STARTUP_FROM = 1.8;

  // ladder: the branch of weight w is 16 / w units, and TRIM5 switches the weight-32 branch
  // inverted, so code 00H has that branch alone
  function automatic real ladder_conductance(input logic [5:0] word);
    real weights;
    weights = word[5] ? 0.0 : 32.0;
    for (int index = 0; index < 5; index++) if (word[index]) weights += real'(1 << index);
    return weights / (16.0 * unit_ohm);
  endfunction

  function automatic real r1_of(input logic [5:0] word);
    return 1.0 / (1.0 / r1_ohm + ladder_conductance(word));
  endfunction

  // VREF = VEB(T) + (RA / R1(code)) n VT ln 8 + line term, where n of the 1:8 pair grows with
  // temperature and current as Q1 nears its knee
  function automatic real vref_of(input real supply, input real celsius, input logic [5:0] word);
    real kelvin, ratio, vt, gain, current, veb, n;
    kelvin = celsius + ZERO_CELSIUS;
    ratio = kelvin / REFERENCE_KELVIN;
    vt = BOLTZMANN_EV * kelvin;
    gain = ra_ohm / r1_of(word);

    // branch current against the PTAT current of code 00H, with every resistor at one coefficient
    current = (r1_of(6'h00) / r1_of(word)) / (1.0 + resistor_tc * (celsius - 27.0));

    veb = vg0 * (1.0 - ratio) + veb_27 * ratio - (eta - 1.0) * vt * $ln(ratio)
        + emission * vt * $ln(current);
    n = ptat_n + ptat_n_tc1 * (celsius - 27.0) + ptat_n_tc2 * (celsius - 27.0) ** 2
      + ptat_n_current * (current - 1.0);
    return veb + gain * n * vt * $ln(8.0) + line_gain * (supply - supply_reference);
  endfunction

  function automatic real tap_of(input logic [5:0] word);
    case ($signed(word) + 4 >>> 3)
      -4: return tap_m4;
      -3: return tap_m3;
      -2: return tap_m2;
      -1: return tap_m1;
      1: return tap_1;
      2: return tap_2;
      3: return tap_3;
      4: return tap_4;
      default: return tap_0;
    endcase
  endfunction

  logic       core_on = 1'b0;
  logic       formed = 1'b0;
  logic       present = 1'b0;
  logic       released = 1'b0;
  logic       startup_pending = 1'b0;
  logic [5:0] code = 6'h00;
  real        formed_at = NEVER;
  real        hold_from = 0.0;
  real        released_at = NEVER;
  real        above_at = NEVER;
  real        last_vdd = 0.0;
  real        last_vdd_at = 0.0;
  event       wake;

  initial begin
    vref = 0.0;
    rstb = 1'b0;
    startup_us = 0.0;
  end

  task automatic wake_at(input real instant);
    if (instant > $realtime)
    fork
      begin
        #(instant - $realtime);
        ->wake;
      end
    join_none
  endtask

  always @(vdd or vddl or temp or trim or wake) begin : evaluate
    real now, rate, threshold;
    now = $realtime;

    // core forming
    if (vdd >= core_vdd_min && !core_on) begin
      core_on = 1'b1;
      formed_at = now + form_us * NS_PER_US;
      wake_at(formed_at);
    end else if (vdd < core_vdd_min) begin
      core_on = 1'b0;
      formed_at = NEVER;
    end
    formed = core_on && now >= formed_at;
    present = vddl >= vddl_min;

    // the hold restarts on a fast rise of VDD, while REG is low or VDDL absent, and is held empty while released
    if (vdd != last_vdd) begin
      rate = now > last_vdd_at ? (vdd - last_vdd) / ((now - last_vdd_at) / NS_PER_US) : NEVER;
      if (vdd > last_vdd && rate > slew_v_per_us) hold_from = now;
      last_vdd = vdd;
      last_vdd_at = now;
    end
    if (!formed || !present || released) hold_from = now;
    if (!released) wake_at(hold_from + hold_us * NS_PER_US);

    // release, and its loss through the falling threshold, VDDL or the core
    if (!released) begin
      threshold = vref_of(vdd, temp, 6'h00) * tap_0 / sense_rising;
      if (formed && present && vdd > threshold && now >= hold_from + hold_us * NS_PER_US) begin
        released = 1'b1;
        released_at = now;
        startup_pending = 1'b1;
      end
    end else begin
      threshold = vref_of(vdd, temp, trim) * tap_of(trim) / sense_falling;
      if (!present || !core_on || vdd < threshold) begin
        released = 1'b0;
        released_at = NEVER;
        hold_from = now;
        wake_at(hold_from + hold_us * NS_PER_US);
      end
    end

    // start-up delay: the loader latches loader_clocks periods after its first clock edge, which
    // comes up to a period after the release, so the model takes the later end
    if (vdd < STARTUP_FROM) above_at = NEVER;
    else if (above_at == NEVER) above_at = now;
    if (released && startup_pending && above_at != NEVER) begin
      startup_us = (released_at - above_at) / NS_PER_US + (loader_clocks + 1.0) * clock_period_us;
      startup_pending = 1'b0;
    end

    // the trim block holds code 00H until the release
    code = released ? trim : 6'h00;
    rstb = released && present;
    vref = formed ? vref_of(vdd, temp, code) : 0.0;
  end

endmodule

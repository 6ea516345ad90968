// Real-number model of the Annexrail rail for the sensor chip's simulations.
// VOUT follows the mode that the controls select: the loop's level in ACTIVE,
// the clamp's level in STANDBY and PREP, and in WAKE the thin segment's current
// into the rail's capacitance up to the stop, after which the loop takes over.
// The clamp only sources, so a rail above its level falls through what it draws.
// Every parameter comes from a block simulation at one corner, read at time zero
// from the file named by +model_params (one "name value" pair a line, SI units).

`timescale 1ns / 1ps

module annexrail_model #(
    parameter real C_LOAD  = 200e-12,  // the SRAM bank's own capacitance
    parameter real STEP_NS = 1.0
) (
    input  real  vin,
    input  real  vref,
    input  real  iload,
    input  logic ea_en,
    input  logic pass_en,
    input  logic preset,
    input  logic thin_en,
    output real  vout
);

  // Block parameters
  real beta;              // divider, FB over VOUT
  real beta_stop;         // divider, FBW over VOUT
  real r_divider;         // divider, VOUT over its current
  real ea_offset;         // amplifier, FB - VREF with the gate at ea_gate_ref
  real ea_gate_ref;
  real ea_gain;           // amplifier, gate volts per FB volt
  real ea_gm;             // amplifier, output current per input volt
  real c_comp;            // compensation capacitor, gate to rail
  real pass_k;            // pass device, I = pass_k * (VIN - G - pass_vt)^2
  real pass_vt;
  real pass_ron;          // pass device fully on
  real i_bleed;           // active bleed, on with PASS_EN
  real clamp_level;       // retention clamp with no load
  real clamp_slope;       // retention clamp, volts per ampere of load
  real standby_draw;      // rail's draw in standby above the clamp's level
  real thin_current;      // thin segment while it fires
  real thin_stop_offset;  // stop comparator, FBW - VREF where it trips
  real c_out;             // on-chip output capacitance

  localparam int PARAMETER_COUNT = 18;

  // Parameter file
  initial begin : load_parameters
    // Vectors rather than strings, because Icarus can't branch on a string.
    logic [8*1024-1:0] path;
    logic [8*32-1:0]  name;
    int               file;
    int               found;
    real              value;

    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "annexrail_model: no +model_params file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "annexrail_model: can't open %0s", path);

    found = 0;
    while ($fscanf(file, "%s %f\n", name, value) == 2) begin
      found++;
      case (name)
        "beta":             beta = value;
        "beta_stop":        beta_stop = value;
        "r_divider":        r_divider = value;
        "ea_offset":        ea_offset = value;
        "ea_gate_ref":      ea_gate_ref = value;
        "ea_gain":          ea_gain = value;
        "ea_gm":            ea_gm = value;
        "c_comp":           c_comp = value;
        "pass_k":           pass_k = value;
        "pass_vt":          pass_vt = value;
        "pass_ron":         pass_ron = value;
        "i_bleed":          i_bleed = value;
        "clamp_level":      clamp_level = value;
        "clamp_slope":      clamp_slope = value;
        "standby_draw":     standby_draw = value;
        "thin_current":     thin_current = value;
        "thin_stop_offset": thin_stop_offset = value;
        "c_out":            c_out = value;
        default: $fatal(1, "annexrail_model: unknown parameter %0s in %0s", name, path);
      endcase
    end
    if (!$feof(file)) $fatal(1, "annexrail_model: unreadable line in %0s", path);
    $fclose(file);
    if (found != PARAMETER_COUNT)
      $fatal(1, "annexrail_model: %0d parameters in %0s, %0d expected", found, path, PARAMETER_COUNT);
  end

  // Active level
  // The rail's draw is the load, the divider and the bleed, and in ACTIVE the
  // pass device carries it. Its gate sits where the square law gives that
  // current, and the amplifier's finite gain turns the gate's distance from
  // ea_gate_ref into an error at FB. Its bias follows the pass current, so
  // ea_gain is the slope of both effects together and may be negative.
  function automatic real rail_draw(input real load, input real rail);
    return load + rail / r_divider + i_bleed;
  endfunction

  function automatic real gate_voltage(input real current, input real supply);
    return supply - pass_vt - $sqrt(current / pass_k);
  endfunction

  function automatic real active_level(input real load, input real supply, input real reference);
    real rail;
    real current;
    real regulated;
    real dropout;

    rail = reference / beta;
    repeat (2) begin
      current   = rail_draw(load, rail);
      regulated = (reference + ea_offset + (gate_voltage(current, supply) - ea_gate_ref) / ea_gain) / beta;
      dropout   = supply - current * pass_ron;
      rail      = (regulated < dropout) ? regulated : dropout;
    end
    return rail;
  endfunction

  // Standby level
  function automatic real clamp_output(input real load);
    return clamp_level - clamp_slope * load;
  endfunction

  // The divider runs with EA_EN and the active bleed with PASS_EN. In PREP the
  // pass device's ceiling current (about 5 uA) is left out.
  function automatic real clamped_draw(input real load, input real rail, input logic divider_on,
                                       input logic bleed_on);
    return load + standby_draw + (divider_on ? rail / r_divider : 0.0) + (bleed_on ? i_bleed : 0.0);
  endfunction

  // Wake-up
  function automatic real stop_level(input real reference);
    return (reference + thin_stop_offset) / beta_stop;
  endfunction

  // Time constants
  // The loop crosses over at beta * ea_gm / (2 pi c_comp), the Miller capacitor
  // setting the amplifier's pole, and settles as one pole at that frequency.
  function automatic real c_total();
    return c_out + C_LOAD;
  endfunction

  function automatic real loop_tau();
    return c_comp / (beta * ea_gm);
  endfunction

  function automatic real clamp_tau();
    return clamp_slope * c_total();
  endfunction

  // With PASS_EN low the pull-up holds the gate at VIN, so the Miller capacitor
  // loads the rail too.
  function automatic real c_standby();
    return c_total() + c_comp;
  endfunction

  function automatic real settle(input real from, input real target, input real tau, input real dt);
    return target + (from - target) * $exp(-dt / tau);
  endfunction

  // Clamp
  function automatic real clamp_step(input real from, input real load, input real draw, input real capacitance,
                                     input real dt);
    real level;
    real fallen;

    level = clamp_output(load);
    if (from <= level) return settle(from, level, clamp_tau(), dt);
    fallen = from - draw * dt / capacitance;
    return (fallen > level) ? fallen : level;
  endfunction

  // Gate release
  // The pull-up takes the gate to VIN within a few nanoseconds of PASS_EN's
  // fall, and the step lifts the rail through the Miller capacitor (about
  // 15 mV at 20 uA) before it starts to fall.
  function automatic real release_step(input real load, input real rail, input real supply);
    real gate;

    gate = gate_voltage(rail_draw(load, rail), supply);
    if (gate < 0.0) gate = 0.0;
    return c_comp * (supply - gate) / c_standby();
  endfunction

  // Rail
  real  dt;
  real  rail_current;
  logic pass_was_on;

  initial begin
    vout = 0.0;
    pass_was_on = 1'b0;
  end

  always #(STEP_NS) begin
    dt = STEP_NS * 1e-9;

    if (!pass_en) begin
      if (pass_was_on) vout = vout + release_step(iload, vout, vin);
      vout = clamp_step(vout, iload, clamped_draw(iload, vout, ea_en, 1'b0), c_standby(), dt);

    end else if (thin_en && vout < stop_level(vref)) begin
      rail_current = thin_current - rail_draw(iload, vout);
      vout = vout + rail_current * dt / c_total();

    end else if (thin_en || (ea_en && !preset)) begin
      vout = settle(vout, active_level(iload, vin, vref), loop_tau(), dt);

    end else if (ea_en) begin
      // PREP: the gate is preset near threshold and the clamp still holds the rail.
      vout = clamp_step(vout, iload, clamped_draw(iload, vout, 1'b1, 1'b1), c_total(), dt);

    end else begin
      // The sequencer never enables the pass device without the amplifier.
      vout = vout - iload * dt / c_total();
    end

    pass_was_on = (pass_en === 1'b1);
  end

endmodule

// Real-number model of the BROSCA gain-of-4 stage, for runs too long for the transistors.
// The charge on the summing node vm is frozen when S3 opens (p1e falls) and conserved through phase 2,
// so out follows from Cs, Cf, Ct, the coupling of the open S3 from out to vm, and the OTA's input voltage at
// each output level. The OTA is one pole at its unity-gain frequency with slew limits, and its static input
// voltage at each output level comes from the simulated DC transfer, which carries the offset and the finite
// gain of that corner. In power-down (sleep high) the OTA is off and out is pulled to vssa while every
// switch is open; the bias start-up after sleep falls is not modelled.
// Every parameter is read at time zero from the file named by +model_params=FILE (written by the model
// bench from block simulations); a missing or unreadable value stops the run.
`timescale 1ns / 1ps

module brosca_stage_model #(
  parameter real STEP_NS = 1.0
) (
  input  real  vin,
  input  real  vref,
  input  real  vcm,
  input  logic p1,
  input  logic p1e,
  input  logic p2,
  input  logic sleep,
  output real  out
);

  localparam int MAX_POINTS = 256;
  localparam real PI = 3.14159265358979;

  // Parameters from the block runs
  real ratio_s;                  // Cs / Cf
  real ratio_t;                  // (Cs + Cf + every other capacitance on vm) / Cf
  real ratio_o;                  // capacitance of the open S3 from out to vm, over Cf
  real injection;                // charge that S3 and its dummy leave on vm, over Cf (V)
  real offset;                   // OTA input voltage at out = vcm (V)
  real ugf;                      // OTA unity-gain frequency into 2 pF (Hz)
  real slew_rise;                // V/s
  real slew_fall;                // V/s
  int  points;
  real level [MAX_POINTS];       // output levels of the transfer, rising (V)
  real input_needed [MAX_POINTS]; // OTA input voltage that holds each level, less the offset (V)

  // State
  real charge;                   // charge on vm over Cf, with the plates' voltages (V)
  real vm;
  real plate_s;                  // bottom plate of Cs
  real plate_f;                  // bottom plate of Cf
  logic s3_before;

  // Static transfer
  // Linear between the simulated levels, held flat outside them.
  function automatic real static_input(input real output_level);
    int k;
    if (output_level <= level[0]) return offset + input_needed[0];
    if (output_level >= level[points - 1]) return offset + input_needed[points - 1];
    k = 1;
    while (level[k] < output_level) k++;
    return offset + input_needed[k - 1] + (input_needed[k] - input_needed[k - 1])
           * (output_level - level[k - 1]) / (level[k] - level[k - 1]);
  endfunction

  // Charge on vm over Cf for a given vm, with the plates and out as they stand
  function automatic real charge_at(input real vm_level);
    return ratio_t * vm_level - ratio_s * plate_s - plate_f - ratio_o * out;
  endfunction

  // OTA output rate, one pole with slew limits
  function automatic real output_rate(input real input_voltage, input real output_level);
    real rate;
    rate = 2.0 * PI * ugf * (input_voltage - static_input(output_level));
    if (rate > slew_rise) rate = slew_rise;
    if (rate < -slew_fall) rate = -slew_fall;
    return rate;
  endfunction

  // Parameter file
  task automatic read_parameters;
    string path;
    string name;
    real value;
    real first;
    real second;
    int file;
    int found;
    int seen;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: no +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    points = 0;
    seen = 0;
    while (!$feof(file)) begin
      found = $fscanf(file, "%s", name);
      if (found != 1) break;
      if (name == "transfer") begin
        if ($fscanf(file, "%f %f", first, second) != 2) $fatal(1, "model: short transfer line in %s", path);
        if (points == MAX_POINTS) $fatal(1, "model: more than %0d transfer points", MAX_POINTS);
        if (points > 0 && first <= level[points - 1]) $fatal(1, "model: transfer levels must rise");
        level[points] = first;
        input_needed[points] = second;
        points++;
      end else begin
        if ($fscanf(file, "%f", value) != 1) $fatal(1, "model: no value for %s in %s", name, path);
        if (name == "ratio_s") begin ratio_s = value; seen |= 1; end
        else if (name == "ratio_t") begin ratio_t = value; seen |= 2; end
        else if (name == "injection") begin injection = value; seen |= 4; end
        else if (name == "offset") begin offset = value; seen |= 8; end
        else if (name == "ugf") begin ugf = value; seen |= 16; end
        else if (name == "slew_rise") begin slew_rise = value; seen |= 32; end
        else if (name == "slew_fall") begin slew_fall = value; seen |= 64; end
        else if (name == "ratio_o") begin ratio_o = value; seen |= 128; end
        else $fatal(1, "model: unknown parameter %s in %s", name, path);
      end
    end
    $fclose(file);
    if (seen != 255) $fatal(1, "model: %s lacks parameters (mask %b)", path, seen);
    if (points < 3) $fatal(1, "model: %s has %0d transfer points, at least 3 are needed", path, points);
    if (ratio_o < 0.0 || ratio_t <= ratio_s + 1.0 + ratio_o || ugf <= 0.0 || slew_rise <= 0.0 || slew_fall <= 0.0)
      $fatal(1, "model: parameters out of range in %s", path);
  endtask

  // Start as at the end of phase 1, with vm at vcm
  initial begin
    read_parameters();
    out = vcm;
    vm = vcm;
    plate_s = vref;
    plate_f = vref;
    charge = charge_at(vm);
    s3_before = 1'b0;
  end

  // Time steps
  // Plates follow their closed switch and hold while both are open. While S3 is closed vm is the
  // output; once it opens, the charge frozen on vm sets vm from the plates.
  always #(STEP_NS) begin
    if (p1) begin
      plate_s = vin;
      plate_f = vref;
    end else if (p2) begin
      plate_s = vref;
      plate_f = out;
    end

    if (p1e) begin
      vm = out;
      charge = charge_at(vm);
    end else begin
      if (s3_before) charge = charge + injection;
      vm = (charge + ratio_s * plate_s + plate_f + ratio_o * out) / ratio_t;
    end
    s3_before = p1e;

    // The output is held inside the levels of the simulated transfer, which stand in for the rails.
    if (sleep) begin
      out = 0.0;
    end else begin
      out = out + output_rate(vcm - vm, out) * STEP_NS * 1.0e-9;
      if (out < level[0]) out = level[0];
      if (out > level[points - 1]) out = level[points - 1];
    end
  end

endmodule

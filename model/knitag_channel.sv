// Knitag channel, real-number model

`timescale 1ns / 1ps

module knitag_channel (
    input  real  anode_current,
    input  real  vth,
    input  logic az_track,
    input  logic pk_track,
    input  logic th_sel,
    input  logic cmp_strobe,
    input  logic probe_en,
    input  logic bot_ground,
    input  logic q_on,
    input  logic q_reset,
    input  logic [5:0] q_bit,
    output logic dec,
    output real  shaper_out,
    output real  held_baseline,
    output real  held_peak,
    output real  az_top,
    output real  probe
);

  localparam real STEP = 1e-9;
  localparam real PE_CHARGE = 0.144e-12;

  // Block parameters, read from the parameter file
  real charge_gain;        // CSA output step for one pe, V
  real csa_decay;          // CSA decay with its real load, s
  real csa_rise;           // CSA rise, s
  real pz_zero;            // pole-zero network zero, s
  real pz_pole;            // pole-zero network pole, s
  real biquad1_omega, biquad1_q;
  real biquad2_omega, biquad2_q;
  real last_pole;          // s
  real last_gain;
  real vbl;                // V
  real baseline_offset;    // shaper baseline against VBL, V
  real az_pedestal;        // AZ hold step at its sample, V
  real threshold_pedestal; // AZ top plate step when th_sel rises at VTH = 0, V
  real alpha;
  real az_drift;           // V/s
  real pk_pedestal;        // V
  real pk_drift;           // V/s
  real comparator_offset;  // V
  real probe_lag;          // s
  real q_unit;             // DAC unit current, A
  real q_cap;              // integrator feedback capacitor C_q, F
  bit  charge_parameters = 1'b0;

  // Noise of each held sample, for records only
  real    noise_rms = 0.0;
  integer noise_seed = 1;

  // Chain state
  real current_last = 0.0;
  real charge_state = 0.0, csa_out = 0.0;
  real pz_state = 0.0, pz_out = 0.0;
  real biquad1_out = 0.0, biquad1_slope = 0.0;
  real biquad2_out = 0.0, biquad2_slope = 0.0;
  real last_out = 0.0;
  real threshold_step = 0.0;
  real integrator_out = 0.0, plate_at_hold = 0.0, charge_step = 0.0;

  // Load the parameter file named by +params=
  task automatic read_parameters;
    string file, line, name;
    real value;
    integer fd, fields, count, charges;
    count = 0;
    charges = 0;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "model: no +params=FILE given");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", file);
    while ($fgets(line, fd) != 0) begin
      if (line.len() <= 1 || line[0] == "#") continue;
      fields = $sscanf(line, "%s = %f", name, value);
      if (fields != 2) $fatal(1, "model: unreadable line in %s: %s", file, line);
      count = count + 1;
      if (name == "charge_gain_v") charge_gain = value;
      else if (name == "csa_decay_s") csa_decay = value;
      else if (name == "csa_rise_s") csa_rise = value;
      else if (name == "pz_zero_s") pz_zero = value;
      else if (name == "pz_pole_s") pz_pole = value;
      else if (name == "biquad1_omega_rad_s") biquad1_omega = value;
      else if (name == "biquad1_q") biquad1_q = value;
      else if (name == "biquad2_omega_rad_s") biquad2_omega = value;
      else if (name == "biquad2_q") biquad2_q = value;
      else if (name == "last_pole_s") last_pole = value;
      else if (name == "last_gain") last_gain = value;
      else if (name == "vbl_v") vbl = value;
      else if (name == "baseline_offset_v") baseline_offset = value;
      else if (name == "az_pedestal_v") az_pedestal = value;
      else if (name == "threshold_pedestal_v") threshold_pedestal = value;
      else if (name == "alpha") alpha = value;
      else if (name == "az_drift_v_s") az_drift = value;
      else if (name == "pk_pedestal_v") pk_pedestal = value;
      else if (name == "pk_drift_v_s") pk_drift = value;
      else if (name == "comparator_offset_v") comparator_offset = value;
      else if (name == "probe_lag_s") probe_lag = value;
      else if (name == "q_unit_a") q_unit = value;
      else if (name == "q_cap_f") q_cap = value;
      else $fatal(1, "model: unknown parameter %s in %s", name, file);
      if (name == "q_unit_a" || name == "q_cap_f") charges++;
    end
    $fclose(fd);

    // Every parameter exactly once, each in its physical range
    // The two charge threshold parameters come as a pair. A file without them still runs VTH frames, and the
    // first charge step then stops the run.
    if (charges != 0 && charges != 2)
      $fatal(1, "model: %0d of the 2 charge threshold parameters in %s", charges, file);
    if (count != 21 + charges) $fatal(1, "model: %0d parameter lines in %s, %0d expected", count, file, 21 + charges);
    charge_parameters = charges == 2;
    if (charge_parameters && !(q_unit > 0 && q_cap > 0))
      $fatal(1, "model: charge threshold parameter out of range in %s", file);
    if (!(charge_gain > 0 && csa_decay > 0 && csa_rise > 0 && pz_zero > 0 && pz_pole > 0))
      $fatal(1, "model: CSA or pole-zero parameter out of range in %s", file);
    if (!(biquad1_omega > 0 && biquad1_q > 0 && biquad2_omega > 0 && biquad2_q > 0))
      $fatal(1, "model: biquad parameter out of range in %s", file);
    if (!(last_pole > 0 && last_gain > 0 && probe_lag > 0 && alpha > 0 && alpha <= 1))
      $fatal(1, "model: last stage, probe or alpha out of range in %s", file);
    $display("model: %0d parameters read from %s", count, file);
  endtask

  // First-order lag, tau dy/dt = input - y, by the trapezoidal rule
  function automatic real lag_step(input real y, input real input_last, input real input_now, input real tau);
    real h;
    h = STEP / (2.0 * tau);
    return (y * (1.0 - h) + h * (input_last + input_now)) / (1.0 + h);
  endfunction

  // Unity-gain biquad, y'' = omega^2 (input - y) - (omega / q) y', by the trapezoidal rule
  task automatic biquad_step(inout real y, inout real slope, input real input_last, input real input_now,
                             input real omega, input real q);
    real a, damping, spring, slope_next;
    a = STEP / 2.0;
    damping = a * omega / q;
    spring = a * a * omega * omega;
    slope_next = (slope * (1.0 - damping - spring) + a * omega * omega * (input_last + input_now - 2.0 * y))
                 / (1.0 + damping + spring);
    y = y + a * (slope + slope_next);
    slope = slope_next;
  endtask

  initial begin
    read_parameters();
    if ($value$plusargs("noise_v=%f", noise_rms)) $display("model: %g V RMS on each held sample", noise_rms);
    void'($value$plusargs("seed=%d", noise_seed));
    shaper_out = vbl + baseline_offset;
    held_baseline = shaper_out;
    held_peak = shaper_out;
    probe = 0.0;
    dec = 1'b0;
  end

  function automatic real noise_sample();
    if (noise_rms == 0.0) return 0.0;
    return noise_rms * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  // Advance the chain every nanosecond, half a step after the bench's edges
  real csa_in_last = 0.0, csa_in_now;
  real pz_in_last = 0.0, biquad1_in_last = 0.0, biquad2_in_last = 0.0, last_in_last = 0.0;
  real charge_last = 0.0, probe_in_last = 0.0;
  initial begin
    #0.5;
    forever begin
      // CSA: charge step of charge_gain per pe, decaying with csa_decay, rising with csa_rise
      csa_in_now = csa_decay * charge_gain * anode_current / PE_CHARGE;
      charge_state = lag_step(charge_state, csa_in_last, csa_in_now, csa_decay);
      csa_in_last = csa_in_now;
      csa_out = lag_step(csa_out, charge_last, charge_state, csa_rise);
      charge_last = charge_state;

      // Pole-zero network, (pz_pole / pz_zero) (1 + s pz_zero) / (1 + s pz_pole)
      pz_state = lag_step(pz_state, pz_in_last, (pz_pole / pz_zero - 1.0) * csa_out, pz_pole);
      pz_in_last = (pz_pole / pz_zero - 1.0) * csa_out;
      pz_out = csa_out + pz_state;

      // Two Sallen-Key biquads
      biquad_step(biquad1_out, biquad1_slope, biquad1_in_last, pz_out, biquad1_omega, biquad1_q);
      biquad1_in_last = pz_out;
      biquad_step(biquad2_out, biquad2_slope, biquad2_in_last, biquad1_out, biquad2_omega, biquad2_q);
      biquad2_in_last = biquad1_out;

      // Last stage: real pole and gain
      last_out = lag_step(last_out, last_in_last, last_gain * biquad2_out, last_pole);
      last_in_last = last_gain * biquad2_out;
      shaper_out = vbl + baseline_offset + last_out;

      // Integrate the DAC's bits onto C_q while the integrator is on and its reset open
      if (q_on !== 1'b1 || q_reset !== 1'b0) integrator_out = 0.0;
      else begin
        if (!charge_parameters) $fatal(1, "model: charge step without q_unit_a and q_cap_f");
        integrator_out = integrator_out + q_bit * q_unit * STEP / q_cap;
      end

      // Move the held AZ top plate with the integrator's step since the hold
      if (!az_track && q_on === 1'b1 && bot_ground === 1'b0) charge_step = alpha * (integrator_out - plate_at_hold);
      else charge_step = 0.0;

      // Holds track, or droop while held
      if (az_track) held_baseline = shaper_out;
      else held_baseline = held_baseline + az_drift * STEP;
      if (pk_track) held_peak = shaper_out;
      else held_peak = held_peak + pk_drift * STEP;

      // Probe buffer follows the peak hold in TEST
      if (probe_en) probe = lag_step(probe, probe_in_last, held_peak, probe_lag);
      else probe = 0.0;
      probe_in_last = held_peak;

      #1;
    end
  end

  // Sample the baseline and the peak
  always @(negedge az_track) begin
    held_baseline = shaper_out + az_pedestal + noise_sample();
    plate_at_hold = integrator_out;
    charge_step = 0.0;
  end
  always @(negedge pk_track) held_peak = shaper_out + pk_pedestal + noise_sample();

  // Add the threshold to the held baseline, and take it off again
  always @(posedge th_sel) if (!az_track) threshold_step = threshold_pedestal + alpha * vth;
  always @(negedge th_sel) threshold_step = 0.0;

  // Decide on the strobe, against the AZ top plate
  assign az_top = held_baseline + threshold_step + charge_step;
  always @(posedge cmp_strobe) dec <= held_peak - az_top > comparator_offset;

endmodule

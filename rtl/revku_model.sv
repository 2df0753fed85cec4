// Timed real-number model of the Revku oscillator, detector and comparator.
`timescale 1ns / 1ps

module revku_model #(
    // TANK
    // Defaults are the typical corner of the model bench on the extracted core.
    parameter real L_TANK      = 6.042e-10, // H, differential
    parameter real C_REST      = 1.539e-13, // F, core, buffer, detector and wiring
    parameter real C_BIT0      = 1.846e-14, // F, band[0] bank step
    parameter real C_BIT1      = 3.692e-14, // F, band[1] bank step
    parameter real R_P         = 466.2,     // ohm, differential parallel loss
    parameter real Q_LOADED    = 9.073,

    // VARACTOR, tuning block's differential capacitance against gate-to-well voltage
    parameter real C_TUNE_MIN  = 4.101e-14, // F
    parameter real C_SHARP     = 6.949e-15, // F, sharp step
    parameter real V_SHARP     = -0.2235,   // V
    parameter real W_SHARP     = 0.2735,    // V
    parameter real C_WIDE      = 2.258e-14, // F, wide step
    parameter real V_WIDE      = -0.327,    // V
    parameter real W_WIDE      = 0.9545,    // V
    parameter real VG_VAR      = 1.5,       // V, gate bias
    parameter real SWING_RATIO = 0.8561,    // gate swing over tank swing, per side

    // TAIL AND AMPLITUDE
    parameter real I_FIXED     = 0.003032,  // A, both sides, code 0
    parameter real I_LSB       = 3.929e-05, // A, both sides
    parameter real I_BAND1     = 0.0,       // A, both sides, band segments on in band 1
    parameter real I_BAND2     = 0.0,       // A, both sides, band segments on in band 2
    parameter real I_BAND3     = 0.001137,  // A, both sides, band segments on in band 3
    parameter real K_FUND      = 0.8096,    // tank fundamental current per tail current
    parameter real I_KNEE      = 0.001181,  // A, tail current at zero amplitude

    // NOISE
    parameter real NOISE_FACTOR = 12.32,    // F, linear
    parameter real SV_BIAS      = 1.603e-16, // V^2/Hz, varactor gate-to-well noise at 1 MHz
    parameter real TEMP_C       = 27.0,

    // DETECTOR AND COMPARATOR
    parameter real K_DIV        = 0.833,    // signal follower bias over vref
    parameter real DROOP_V_NS   = 0.1       // V/ns, hold capacitor discharge
) (
    input  real        vtune,
    input  logic [1:0] band,
    input  logic       on,
    input  logic [4:0] code,
    input  real        vref,
    input  logic       clk,
    output real        amp_v,               // differential peak
    output real        freq_hz,
    output real        pn_dbc_hz,           // at 1 MHz offset
    output logic       cmp
);
  localparam real PI = 3.14159265358979;
  localparam real K_BOLTZMANN = 1.380649e-23;
  localparam real STEP_NS = 0.02;
  localparam real OFFSET_HZ = 1e6;

  // Mismatch draws for the calibration Monte Carlo, zero by default
  real unit_error[31];
  real fixed_error = 0.0;
  real offset_v = 0.0;                      // comparator, single-ended at the tank

  initial foreach (unit_error[u]) unit_error[u] = 0.0;

  // TUNING
  function automatic real c_tune(input real v);
    return C_TUNE_MIN + C_SHARP * (1.0 + $tanh((v - V_SHARP) / W_SHARP)) / 2.0
         + C_WIDE * (1.0 + $tanh((v - V_WIDE) / W_WIDE)) / 2.0;
  endfunction

  // First-harmonic capacitance under a swing a: (2/pi) * integral of C(v + a cos t) sin^2 t dt over 0..pi
  function automatic real c_tune_swing(input real v, input real a);
    real sum = 0.0;
    real theta;
    for (int k = 0; k < 32; k++) begin
      theta = (k + 0.5) * PI / 32.0;
      sum += c_tune(v + a * $cos(theta)) * $sin(theta) ** 2;
    end
    return 2.0 * sum / 32.0;
  endfunction

  function automatic real frequency(input real tune, input logic [1:0] bits, input real amplitude);
    real c_total;
    c_total = C_REST + bits[0] * C_BIT0 + bits[1] * C_BIT1
            + c_tune_swing(VG_VAR - tune, SWING_RATIO * amplitude / 2.0);
    return 1.0 / (2.0 * PI * $sqrt(L_TANK * c_total));
  endfunction

  // TAIL DAC
  // Bit b switches units 2^b - 1 to 2^(b+1) - 2.
  function automatic real tail_current(input logic [4:0] value, input logic [1:0] bits);
    real current;
    current = I_FIXED * (1.0 + fixed_error);
    case (bits)
      2'd1: current += I_BAND1;
      2'd2: current += I_BAND2;
      2'd3: current += I_BAND3;
      default: ;
    endcase
    for (int u = 0; u < 31; u++)
      if (value[$clog2(u + 2) - 1]) current += I_LSB * (1.0 + unit_error[u]);
    return current;
  endfunction

  // Describing-function amplitude, linear in the tail current above the knee
  function automatic real amplitude_target(input logic enabled, input logic [4:0] value, input logic [1:0] bits);
    real amplitude;
    amplitude = K_FUND * R_P * (tail_current(value, bits) - I_KNEE);
    return (enabled && amplitude > 0.0) ? amplitude : 0.0;
  endfunction

  // LEESON ESTIMATE
  // L = 10 log[(2FkT/Ps)(f0/(2 Q df))^2 + K^2 Sv/(2 df^2)], Ps = A^2/(2 R_P)
  function automatic real phase_noise(input real f0, input real amplitude, input real gain_hz_v,
                                      input real offset);
    real power, tank, bias;
    if (amplitude <= 0.0) return 0.0;
    power = amplitude ** 2 / (2.0 * R_P);
    tank = 2.0 * NOISE_FACTOR * K_BOLTZMANN * (TEMP_C + 273.15) / power
         * (f0 / (2.0 * Q_LOADED * offset)) ** 2;
    bias = gain_hz_v ** 2 * SV_BIAS / (2.0 * offset ** 2);
    return 10.0 * $log10(tank + bias);
  endfunction

  function automatic real tuning_gain(input real tune, input logic [1:0] bits, input real amplitude);
    return (frequency(tune + 0.01, bits, amplitude) - frequency(tune - 0.01, bits, amplitude)) / 0.02;
  endfunction

  // ENVELOPE AND DETECTOR
  // First-order settling with the tank's envelope time constant 2Q/w0. Growth from rest is
  // not modelled: an enabled core reaches its amplitude within a few time constants.
  // The hold capacitor follows the single-ended peak upward at once and droops at DROOP_V_NS.
  real target, tau_ns;
  real peak_v = 0.0;
  real amp_seen = -1.0, tune_seen = -1.0;
  logic [1:0] band_seen = 2'bxx;

  initial begin
    amp_v = 0.0;
    freq_hz = frequency(vtune, band, 0.0);
    pn_dbc_hz = 0.0;
    target = 0.0;
    forever begin
      target = amplitude_target(on, code, band);

      // Sleep while nothing moves, to keep the event bench fast
      if ($abs(target - amp_v) < 1e-6 && peak_v == amp_v / 2.0) @(on or code or vtune or band);
      else begin
        #(STEP_NS);
        tau_ns = 2.0 * Q_LOADED / (2.0 * PI * freq_hz) * 1e9;
        amp_v += (target - amp_v) * (1.0 - $exp(-STEP_NS / tau_ns));

        if (amp_v / 2.0 > peak_v) peak_v = amp_v / 2.0;
        else if (peak_v - DROOP_V_NS * STEP_NS > amp_v / 2.0) peak_v -= DROOP_V_NS * STEP_NS;
        else peak_v = amp_v / 2.0;
      end

      if ($abs(amp_v - amp_seen) > 1e-4 || vtune != tune_seen || band !== band_seen) begin
        amp_seen = amp_v;
        tune_seen = vtune;
        band_seen = band;
        freq_hz = frequency(vtune, band, amp_v);
        pn_dbc_hz = phase_noise(freq_hz, amp_v, tuning_gain(vtune, band, amp_v), OFFSET_HZ);
      end
    end
  end

  // COMPARATOR
  // Strobed at the falling edge; 1 when the peak exceeds (1 - K_DIV) vref.
  initial cmp = 1'b0;

  always @(negedge clk) cmp <= peak_v + offset_v > (1.0 - K_DIV) * vref;
endmodule

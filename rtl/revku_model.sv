// Timed real-number model of the Revku oscillator, detector and comparator.
`timescale 1ns / 1ps

module revku_model #(
    // TANK
    // Defaults are the typical corner of the model bench on the extracted core. Per-band values are
    // taken at each band's calibration point: band 0 at vtune = vcc, bands 1 and 2 at vcc/2, band 3 at 0.
    parameter real L_TANK      = 6.042e-10, // H, differential
    parameter real C_REST      = 1.551e-13, // F, core, buffer, detector and wiring, at I_REST
    parameter real I_REST      = 0.004184, // A, tail current at which C_REST holds
    parameter real C_BIT0      = 1.846e-14, // F, band[0] bank step
    parameter real C_BIT1      = 3.692e-14, // F, band[1] bank step
    parameter real R_P0        = 587.8,  // ohm, differential parallel loss
    parameter real R_P1        = 461,
    parameter real R_P2        = 418,
    parameter real R_P3        = 365.2,
    parameter real Q_LOADED0   = 10.57,
    parameter real Q_LOADED1   = 8.998,
    parameter real Q_LOADED2   = 8.474,
    parameter real Q_LOADED3   = 7.823,
    parameter real C_PUSH0     = -6.145e-13, // F/A, rest capacitance against tail current
    parameter real C_PUSH1     = -5.19e-13,
    parameter real C_PUSH2     = -4.879e-13,
    parameter real C_PUSH3     = -4.255e-13,

    // VARACTOR, tuning block's differential capacitance against gate-to-well voltage
    parameter real C_TUNE_MIN  = 4.093e-14, // F
    parameter real C_SHARP     = 6.954e-15, // F, sharp step
    parameter real V_SHARP     = -0.2235, // V
    parameter real W_SHARP     = 0.2736, // V
    parameter real C_WIDE      = 2.259e-14, // F, wide step
    parameter real V_WIDE      = -0.327, // V
    parameter real W_WIDE      = 0.9545, // V
    parameter real VG_VAR      = 1.501,  // V, gate bias
    parameter real SWING_RATIO = 0.8563, // gate swing over tank swing, per side

    // TAIL AND AMPLITUDE
    parameter real I_FIXED     = 0.001414, // A, both sides, code 0
    parameter real I_LSB       = 8.261e-05, // A, both sides
    parameter real I_BAND1     = 0.001283, // A, both sides, band segments on in band 1
    parameter real I_BAND2     = 0.001832, // A, both sides, band segments on in band 2
    parameter real I_BAND3     = 0.002997, // A, both sides, band segments on in band 3
    parameter real K_FUND0     = 0.7922, // tank fundamental current per tail current
    parameter real K_FUND1     = 0.7751,
    parameter real K_FUND2     = 0.7736,
    parameter real K_FUND3     = 0.7423,
    parameter real I_KNEE0     = 0.0009065, // A, tail current at zero amplitude
    parameter real I_KNEE1     = 0.0009955,
    parameter real I_KNEE2     = 0.0011,
    parameter real I_KNEE3     = 0.001199,

    // NOISE
    parameter real NOISE_FACTOR0 = 11.71, // F, linear
    parameter real NOISE_FACTOR1 = 11.77,
    parameter real NOISE_FACTOR2 = 12.06,
    parameter real NOISE_FACTOR3 = 12.11,
    parameter real SV_BIAS      = 8.381e-17, // V^2/Hz, varactor gate-to-well noise at 1 MHz
    parameter real SI_REL0      = 1.651e-15, // 1/Hz, tail current noise at 1 MHz over the current squared
    parameter real SI_REL1      = 1.511e-15,
    parameter real SI_REL2      = 1.453e-15,
    parameter real SI_REL3      = 1.431e-15,
    parameter real TEMP_C       = 27,

    // DETECTOR AND COMPARATOR
    parameter real K_DIV        = 0.833, // signal follower bias over vref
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
  localparam real PUSH_STEP_A = 10e-6;

  // Mismatch draws for the calibration Monte Carlo, zero by default
  real unit_error[31];
  real fixed_error = 0.0;
  real offset_v = 0.0;                      // comparator, single-ended at the tank

  initial foreach (unit_error[u]) unit_error[u] = 0.0;

  // PER-BAND VALUES
  function automatic real by_band(input logic [1:0] bits, input real band0, input real band1, input real band2,
                                  input real band3);
    case (bits)
      2'd0: return band0;
      2'd1: return band1;
      2'd2: return band2;
      default: return band3;
    endcase
  endfunction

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

  // The core's own capacitance falls as the tail current rises, so C_PUSH is negative.
  function automatic real frequency(input real tune, input logic [1:0] bits, input real amplitude,
                                    input real current);
    real c_total;
    c_total = C_REST + by_band(bits, C_PUSH0, C_PUSH1, C_PUSH2, C_PUSH3) * (current - I_REST)
            + bits[0] * C_BIT0 + bits[1] * C_BIT1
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
  function automatic real amplitude_at(input real current, input logic [1:0] bits);
    real amplitude;
    amplitude = by_band(bits, K_FUND0 * R_P0, K_FUND1 * R_P1, K_FUND2 * R_P2, K_FUND3 * R_P3)
              * (current - by_band(bits, I_KNEE0, I_KNEE1, I_KNEE2, I_KNEE3));
    return amplitude > 0.0 ? amplitude : 0.0;
  endfunction

  function automatic real amplitude_target(input logic enabled, input logic [4:0] value, input logic [1:0] bits);
    return enabled ? amplitude_at(tail_current(value, bits), bits) : 0.0;
  endfunction

  // GAINS
  function automatic real tuning_gain(input real tune, input logic [1:0] bits, input real amplitude,
                                      input real current);
    return (frequency(tune + 0.01, bits, amplitude, current)
          - frequency(tune - 0.01, bits, amplitude, current)) / 0.02;
  endfunction

  // The swing follows the tail current, so the pushing holds both the core's own capacitance and the
  // varactor's first harmonic.
  function automatic real pushing_gain(input real tune, input logic [1:0] bits, input real current);
    return (frequency(tune, bits, amplitude_at(current + PUSH_STEP_A, bits), current + PUSH_STEP_A)
          - frequency(tune, bits, amplitude_at(current - PUSH_STEP_A, bits), current - PUSH_STEP_A)) / (2.0 * PUSH_STEP_A);
  endfunction

  // LEESON ESTIMATE
  // L = 10 log[(2FkT/Ps)(f0/(2 Q df))^2 + Kv^2 Sv/(2 df^2) + Ki^2 Si/(2 df^2)], Ps = A^2/(2 R_P)
  // term 0 is the tank, 1 the varactor bias and 2 the tail current, each as a power ratio.
  function automatic real noise_term(input int term, input real tune, input logic [1:0] bits, input real amplitude,
                                     input real current, input real offset);
    real f0, power, gain;
    if (amplitude <= 0.0) return 0.0;
    f0 = frequency(tune, bits, amplitude, current);
    case (term)
      0: begin
        power = amplitude ** 2 / (2.0 * by_band(bits, R_P0, R_P1, R_P2, R_P3));
        return 2.0 * by_band(bits, NOISE_FACTOR0, NOISE_FACTOR1, NOISE_FACTOR2, NOISE_FACTOR3)
             * K_BOLTZMANN * (TEMP_C + 273.15) / power
             * (f0 / (2.0 * by_band(bits, Q_LOADED0, Q_LOADED1, Q_LOADED2, Q_LOADED3) * offset)) ** 2;
      end
      1: begin
        gain = tuning_gain(tune, bits, amplitude, current);
        return gain ** 2 * SV_BIAS / (2.0 * offset ** 2);
      end
      default: begin
        gain = pushing_gain(tune, bits, current);
        return gain ** 2 * by_band(bits, SI_REL0, SI_REL1, SI_REL2, SI_REL3) * current ** 2
             / (2.0 * offset ** 2);
      end
    endcase
  endfunction

  function automatic real phase_noise(input real tune, input logic [1:0] bits, input real amplitude,
                                      input real current, input real offset);
    if (amplitude <= 0.0) return 0.0;
    return 10.0 * $log10(noise_term(0, tune, bits, amplitude, current, offset)
                       + noise_term(1, tune, bits, amplitude, current, offset)
                       + noise_term(2, tune, bits, amplitude, current, offset));
  endfunction

  // ENVELOPE AND DETECTOR
  // First-order settling with the tank's envelope time constant 2Q/w0. Growth from rest is
  // not modelled: an enabled core reaches its amplitude within a few time constants.
  // The hold capacitor follows the single-ended peak upward at once and droops at DROOP_V_NS.
  real target, tau_ns;
  real peak_v = 0.0;
  real amp_seen = -1.0, tune_seen = -1.0;
  logic [1:0] band_seen = 2'bxx;
  logic estimate_due = 1'b1;

  initial begin
    amp_v = 0.0;
    freq_hz = frequency(vtune, band, 0.0, tail_current(code, band));
    pn_dbc_hz = 0.0;
    target = 0.0;
    forever begin
      target = amplitude_target(on, code, band);

      // Sleep while nothing moves, to keep the event bench fast. The estimate is taken only at rest,
      // because it costs a dozen frequency evaluations.
      if ($abs(target - amp_v) < 1e-6 && peak_v == amp_v / 2.0) begin
        if (estimate_due) pn_dbc_hz = phase_noise(vtune, band, amp_v, tail_current(code, band), OFFSET_HZ);
        estimate_due = 1'b0;
        @(on or code or vtune or band);
      end else begin
        #(STEP_NS);
        tau_ns = 2.0 * by_band(band, Q_LOADED0, Q_LOADED1, Q_LOADED2, Q_LOADED3) / (2.0 * PI * freq_hz) * 1e9;
        amp_v += (target - amp_v) * (1.0 - $exp(-STEP_NS / tau_ns));

        if (amp_v / 2.0 > peak_v) peak_v = amp_v / 2.0;
        else if (peak_v - DROOP_V_NS * STEP_NS > amp_v / 2.0) peak_v -= DROOP_V_NS * STEP_NS;
        else peak_v = amp_v / 2.0;
      end

      if ($abs(amp_v - amp_seen) > 1e-4 || vtune != tune_seen || band !== band_seen) begin
        amp_seen = amp_v;
        tune_seen = vtune;
        band_seen = band;
        freq_hz = frequency(vtune, band, amp_v, tail_current(code, band));
        estimate_due = 1'b1;
      end
    end
  end

  // COMPARATOR
  // Strobed at the falling edge; 1 when the peak exceeds (1 - K_DIV) vref.
  initial cmp = 1'b0;

  always @(negedge clk) cmp <= peak_v + offset_v > (1.0 - K_DIV) * vref;
endmodule

// Real-number model of one cochlear filter channel and its power states.
`timescale 1ns / 1ps

module coch_channel #(
    parameter real step_s = 500e-9,       // fixed time step
    parameter real vdda_min = 1.0,        // below this supply every current is zero
    parameter real iref_ref = 10e-9,      // reference at which the currents below hold

    // TRANSCONDUCTOR
    parameter real gm = 290e-9,           // differential line current over input voltage at rest, A/V
    parameter real vlin = 70e-3,          // J = gm vlin tanh(vd / vlin)
    parameter real iqs = 2e-9,            // quiescent current of each input line
    parameter real split_in = 3e-6,       // pole of the input lines' splitter node at rest

    // LPF1, Is
    parameter real tau1 = 348e-6,
    parameter real split1 = 5e-6,         // pole of LPF1's splitter node at rest
    parameter real gain1 = 1.0,
    parameter real iq1 = 0.5e-9,

    // COUPLING
    parameter real b = 20.0,

    // LPF2, Io
    parameter real tau2 = 348e-6,
    parameter real split2 = 5e-6,
    parameter real gain2 = 1.0,
    parameter real iq2 = 4e-9,

    // ENVELOPE
    parameter real env_pedestal = 0.25e-9,
    parameter real env_tau = 525e-6,
    parameter real env_tap = 0.5,         // rebuilt pair difference over Io+ - Io-
    parameter real env_copy = 2.0,        // the maximum cell copies twice the larger half

    // POWER STATES
    parameter real settle_s = 30e-6,
    parameter real i_off = 5e-9,
    parameter real i_precharge = 400e-9,
    parameter real i_settle = 130e-9,
    parameter real i_ready = 130e-9
) (
    input  real        vdda,
    input  real        iref,
    input  real        inp,
    input  real        inn,
    input  logic       bias_en,
    input  logic       pre_en,
    output real        iout_p,
    output real        iout_n,
    output real        ienv,
    output real        i_vdda,
    output logic [1:0] state
);

  localparam logic [1:0] OFF = 2'd0, PRECHARGE = 2'd1, SETTLE = 2'd2, READY = 2'd3;

  // Full-scale copies of each line that draw from vdda: the gm splitter diode and four core taps
  // on each input line, the b taps on each g1 line, two LPF1 taps, the output copy and the
  // envelope taps on each g2 line, and the envelope's splitter diodes and rectifier taps.
  localparam real COPIES_IN = 5.0;
  localparam real COPIES_G2 = 4.0;
  localparam real COPIES_ENV = 2.0;

  // STATE LAW
  integer releases = 0;

  task automatic ready_after(input integer release_number);
    #(settle_s * 1.0e9);
    if (state == SETTLE && releases == release_number) state = READY;
  endtask

  initial state = OFF;

  always @(bias_en or pre_en) begin
    if (bias_en !== 1'b1) state = OFF;
    else if (pre_en === 1'b1) state = PRECHARGE;
    else if (state == OFF || state == PRECHARGE) begin
      state = SETTLE;
      releases = releases + 1;
      fork
        ready_after(releases);
      join_none
    end
  end

  // SPLITTER NODE
  // v is the node voltage in units of n UT, so x = Iq exp(v) and the other half carries Iq exp(-v).
  // Backward Euler, because the node's time constant falls as exp(-v) when the signal grows.
  function automatic real splitter_step(input real v, input real drive, input real pole, input real dt);
    real h, next, change;
    integer count;
    h = dt / pole;
    next = v;
    change = 1.0;
    for (count = 0; count < 20 && (change > 1e-12 || change < -1e-12); count = count + 1) begin
      change = (next - v - h * (drive / 2.0 - $sinh(next))) / (1.0 + h * $cosh(next));
      next = next - change;
    end
    return next;
  endfunction

  // CHANNEL STATE
  real v_in = 0.0, v1 = 0.0, v2 = 0.0;    // splitter nodes
  real i1_p = 0.0, i1_n = 0.0;            // LPF1 halves
  real i2_p = 0.0, i2_n = 0.0;            // LPF2 halves
  real smooth = 0.0;                      // envelope smoother
  real x_in_p, x_in_n, x1_p, x1_n, x2_p, x2_n, e_p, e_n;

  initial begin
    iout_p = 0.0;
    iout_n = 0.0;
    ienv = 0.0;
    i_vdda = 0.0;
  end

  // One step of dt seconds; with dt = 0 the outputs follow a change of state at once.
  task automatic advance(input real dt);
    real scale, q_in, q1, q2, e_rest, j_in, j1, j2, half, larger, signal;

    scale = (vdda > vdda_min && iref > 0.0) ? iref / iref_ref : 0.0;

    if (state == OFF || scale == 0.0) begin
      // every filter and smoother capacitor is clamped to vdda
      v_in = 0.0;
      v1 = 0.0;
      v2 = 0.0;
      i1_p = 0.0;
      i1_n = 0.0;
      i2_p = 0.0;
      i2_n = 0.0;
      smooth = 0.0;
      iout_p = 0.0;
      iout_n = 0.0;
      ienv = 0.0;
      i_vdda = (vdda > vdda_min) ? i_off : 0.0;
    end else begin
      q_in = scale * iqs;
      q1 = scale * iq1 / gain1;
      q2 = scale * iq2 / gain2;
      e_rest = scale * env_pedestal / env_copy;

      // TRANSCONDUCTOR AND INPUT LINES
      j_in = scale * gm * vlin * $tanh((inp - inn) / vlin);
      v_in = splitter_step(v_in, j_in / q_in, split_in / scale, dt);
      x_in_p = q_in * $exp(v_in);
      x_in_n = q_in * $exp(-v_in);

      if (state == PRECHARGE) begin
        // each capacitor is tied to a replica of its resting voltage
        v1 = 0.0;
        v2 = 0.0;
        i1_p = scale * iq1;
        i1_n = scale * iq1;
        i2_p = scale * iq2;
        i2_n = scale * iq2;
        smooth = scale * env_pedestal;
      end else begin
        // LPF1: J1 = Io - Iin. LPF2 then takes the new Is, which keeps the loop's own delay at one step.
        j1 = (i2_p - i2_n) - (x_in_p - x_in_n);
        v1 = splitter_step(v1, j1 / q1, split1 / scale, dt);
        x1_p = q1 * $exp(v1);
        x1_n = q1 * $exp(-v1);
        i1_p = i1_p + (gain1 * x1_p - i1_p) * (1.0 - $exp(-dt * scale / tau1));
        i1_n = i1_n + (gain1 * x1_n - i1_n) * (1.0 - $exp(-dt * scale / tau1));

        // LPF2: J2 = Iin - b Is; class A log-domain halves, tau dI/dt = gain x - I
        j2 = (x_in_p - x_in_n) - b * (i1_p - i1_n);
        v2 = splitter_step(v2, j2 / q2, split2 / scale, dt);
        x2_p = q2 * $exp(v2);
        x2_n = q2 * $exp(-v2);
        i2_p = i2_p + (gain2 * x2_p - i2_p) * (1.0 - $exp(-dt * scale / tau2));
        i2_n = i2_n + (gain2 * x2_n - i2_n) * (1.0 - $exp(-dt * scale / tau2));
      end
      x1_p = q1 * $exp(v1);
      x1_n = q1 * $exp(-v1);
      x2_p = q2 * $exp(v2);
      x2_n = q2 * $exp(-v2);

      // ENVELOPE
      // The difference Io+ - Io- is split again with e+ e- = e_rest^2, and the smoother averages
      // env_copy times the larger half.
      half = env_tap * (i2_p - i2_n) / 2.0;
      e_p = $sqrt(half * half + e_rest * e_rest) + half;
      e_n = $sqrt(half * half + e_rest * e_rest) - half;
      larger = (e_p > e_n) ? e_p : e_n;
      if (state != PRECHARGE) smooth = smooth + (env_copy * larger - smooth) * (1.0 - $exp(-dt * scale / env_tau));

      iout_p = i2_p;
      iout_n = i2_n;
      ienv = (state == PRECHARGE) ? 0.0 : smooth;

      // SUPPLY
      signal = COPIES_IN * (x_in_p + x_in_n - 2.0 * q_in)
             + (x1_p + x1_n - 2.0 * q1) + 2.0 * b * (i1_p + i1_n - 2.0 * scale * iq1)
             + (x2_p + x2_n - 2.0 * q2) + COPIES_G2 * (i2_p + i2_n - 2.0 * scale * iq2)
             + COPIES_ENV * (e_p + e_n - 2.0 * e_rest) + (ienv - scale * env_pedestal);
      case (state)
        PRECHARGE: i_vdda = scale * i_precharge;
        SETTLE:    i_vdda = scale * i_settle + signal;
        default:   i_vdda = scale * i_ready + signal;
      endcase
    end
  endtask

  always #(step_s * 1.0e9) advance(step_s);

  always @(state) advance(0.0);

endmodule

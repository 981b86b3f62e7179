`timescale 1ns / 1ns

// Cycle model of the rodvoiceadc loop with real-number charges, around the
// predictor RTL itself. Each rising clk is the end of phi2: the integrator
// takes the charge of the input, the DAC code and the stabilizing unit, and
// the comparator decides. The harness drives lclk between clk edges, rising to
// capture the decision and falling to step the counter, as in phi1.
module rodvoiceadc_model #(
    parameter int NETS = 16
) (
    input  logic       clk,
    input  logic       lclk,
    input  logic       rst_n,

    // this cycle's input in LSB at A's and B's sampling instants, sampled
    // noise in V (an estimate from .noise) and supply charge in fC
    input  real        x_a,
    input  real        x_b,
    input  real        noise_v,
    input  real        supply_charge,

    // parameters of this corner and sample (V, fF, V/V)
    input  real        vrefp,
    input  real        vrefn,
    input  real        ci,
    input  real        cap_sp_total,
    input  real        cap_to_sp[NETS],
    input  real        cap_to_sn[NETS],
    input  real        ota_gain,
    input  real        clip_high,
    input  real        clip_low,
    input  real        comparator_offset,
    input  real        residual_pos,
    input  real        residual_neg,

    // one phi2 replayed from a given state, code and DOUT instead of the
    // loop's own (the harness's +replay mode)
    input  logic       replay,
    input  logic       replay_pol,
    input  logic [4:0] replay_mag,
    input  logic       replay_dout,
    input  real        replay_state,

    output logic       dec,
    output logic       dout,
    output logic       pol,
    output logic [4:0] mag,
    output logic       ovl,
    output real        state,
    output real        integrated
);

  // bottom-plate nets of the unit array, in the order of the harness
  localparam int AH = 0, AL = 1, BH = 2, BL = 3, DP0 = 4, DPX = 9, DN0 = 10, DNX = 15;

  logic       rst_n_logic;
  logic       dac_pol, dac_dout;
  logic [4:0] dac_mag;
  real        lsb, vcm, swing;
  real        diff_cap[NETS];
  real        step[NETS];
  real        charge, leak, start, clipped;

  predictor u_predictor (
      .lclk (lclk),
      .rst_n(rst_n_logic),
      .dec  (dec),
      .dout (dout),
      .pol  (pol),
      .mag  (mag),
      .ovl  (ovl)
  );

  // RST_N as the next cycle's LCLK edges see it, since it rises in phi1
  // after them. A reset in phi1 shorts Ci, and opening the short leaves the
  // residual of a reset from zero windup.
  initial rst_n_logic = 1'b0;
  always_ff @(posedge clk) rst_n_logic <= rst_n;

  // Bottom-plate steps of phi2 (V)
  // A holds VIN from phi1 and B takes it in phi2. For pol = 0 the selected
  // DAC+ units fall by the reference span and the DAC- units rise, and the
  // stabilizing unit falls for DOUT = 1.
  always_comb begin
    dac_pol  = replay ? replay_pol : pol;
    dac_mag  = replay ? replay_mag : mag;
    dac_dout = replay ? replay_dout : dout;

    lsb   = (vrefp - vrefn) / 64.0;
    vcm   = (vrefp + vrefn) / 2.0;
    swing = vrefp - vrefn;

    step[AH] = vrefp - (vcm + x_a * lsb);
    step[AL] = vrefn - (vcm + x_a * lsb);
    step[BH] = (vcm + x_b * lsb) - vrefp;
    step[BL] = (vcm + x_b * lsb) - vrefn;
    for (int k = 0; k < 5; k++) begin
      step[DP0+k] = dac_mag[k] ? (dac_pol ? swing : -swing) : 0.0;
      step[DN0+k] = -step[DP0+k];
    end
    step[DPX] = dac_dout ? -swing : swing;
    step[DNX] = -step[DPX];

    // differential charge into SP against SN (fC for fF and V), with what
    // a supply ripple adds in this cycle
    charge = supply_charge;
    for (int n = 0; n < NETS; n++) begin
      diff_cap[n] = cap_to_sp[n] - cap_to_sn[n];
      charge += diff_cap[n] * step[n];
    end
  end

  // Integrator and comparator
  // The state is OUTN - OUTP in volts, positive for a positive input. With
  // finite gain the summing node keeps part of each charge, which appears as
  // a leak of the Ci voltage by cap_sp_total / (ci (1 + gain)) a cycle.
  always_comb begin
    leak = 1.0 / (1.0 + cap_sp_total / (ci * (1.0 + ota_gain)));
    if (replay) start = replay_state;
    else if (!rst_n_logic) start = (residual_pos + residual_neg) / 2.0;
    else if (ovl) start = (state >= 0.0) ? residual_pos : residual_neg;
    else start = state;
    integrated = leak * (start + charge / ci) + noise_v;
    if (integrated > clip_high) clipped = clip_high;
    else if (integrated < clip_low) clipped = clip_low;
    else clipped = integrated;
  end

  initial begin
    state = 0.0;
    dec   = 1'b0;
  end

  // RST_N low shorts Ci through phi2 and clears the comparator's latch
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state <= 0.0;
      dec   <= 1'b0;
    end else begin
      state <= clipped;
      dec   <= clipped > comparator_offset;
    end
  end

endmodule

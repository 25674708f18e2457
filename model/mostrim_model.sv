`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// mostrim_model.sv  real-number model of the column and sense amplifier
// ---------------------------------------------------------------------------
//
// The latch flips where the S-SB split at SAE equals its offset:
//
//   offset(code, T, V) = vos + trim(code) * k(T) * (1 + kv * (V - v_ref))
//   trim(code)         = sum of the enabled legs' weights (TL, TR, HL, HR)
//   e                  = v_s - offset + noise
//   e > 0: SB falls, QB rises, SA_QB = 1 (read 1);  e < 0: SA_Q = 1;  e = 0: unresolved
//   t_sense            = t_ref + tau * ln(v_ref_split / |e|)
//
// v_s is the S-SB split at SAE: gain times the 30 mV bitline split at which the array
// fires SAE on a selected cell (positive for a stored 1), and 0 while PCH_B holds the
// inputs at the precharge level. Every weight is signed: off(code with that leg alone)
// minus off(0). k(T) runs through the relative weights measured at -40, 27 and 125 C.

module mostrim_model (
  input  logic [15:0] wl,
  input  logic        pch_b,
  input  logic        sel0_b,
  input  logic        sel1_b,
  input  logic        we0,
  input  logic        we1,
  input  logic        d,
  input  logic        sae,
  input  logic [4:0]  tl,
  input  logic [4:0]  tr,
  input  logic        hl,
  input  logic        hr,
  output logic        sa_q,
  output logic        sa_qb
);

  // ---- parameters of one die at one corner (plusargs, or set by a bench)
  real vos_mv       = 0.0;   // flip at code 0
  real w_tl [0:4]   = '{0.0, 0.0, 0.0, 0.0, 0.0};
  real w_tr [0:4]   = '{0.0, 0.0, 0.0, 0.0, 0.0};
  real w_hl         = 0.0;
  real w_hr         = 0.0;
  real gain         = 1.0;   // S-SB at SAE per bitline mV
  real split_mv     = 30.0;  // bitline split at which the array fires SAE
  real t_ref_ns     = 0.5;   // sense delay at v_ref_mv
  real v_ref_mv     = 30.0;
  real tau_ns       = 0.1;   // regeneration time constant
  real noise_mv     = 0.0;   // input-referred rms
  real ks_m40       = 1.0;   // weight at -40, 27 and 125 C over its value at temp_ref
  real ks_27        = 1.0;
  real ks_125       = 1.0;
  real kv_per_v     = 0.0;   // relative weight change per volt
  real v_ref        = 1.8;
  real temp_c       = 27.0;  // operating point of the die
  real vdd_v        = 1.8;
  integer seed      = 1;

  // ---- state
  logic cells [0:1][0:15];
  integer decisions = 0;
  integer fired     = 0;
  real    last_e_mv = 0.0;

  initial begin
    string name;
    if ($value$plusargs("vos_mv=%f", vos_mv)) ;
    for (int k = 0; k < 5; k++) begin
      real w;
      name = $sformatf("w_tl%0d=%%f", k);
      if ($value$plusargs(name, w)) w_tl[k] = w;
      name = $sformatf("w_tr%0d=%%f", k);
      if ($value$plusargs(name, w)) w_tr[k] = w;
    end
    if ($value$plusargs("w_hl=%f", w_hl)) ;
    if ($value$plusargs("w_hr=%f", w_hr)) ;
    if ($value$plusargs("gain=%f", gain)) ;
    if ($value$plusargs("t_ref_ns=%f", t_ref_ns)) ;
    if ($value$plusargs("v_ref_mv=%f", v_ref_mv)) ;
    if ($value$plusargs("tau_ns=%f", tau_ns)) ;
    if ($value$plusargs("noise_mv=%f", noise_mv)) ;
    if ($value$plusargs("ks_m40=%f", ks_m40)) ;
    if ($value$plusargs("ks_27=%f", ks_27)) ;
    if ($value$plusargs("ks_125=%f", ks_125)) ;
    if ($value$plusargs("kv_per_v=%f", kv_per_v)) ;
    if ($value$plusargs("v_ref=%f", v_ref)) ;
    if ($value$plusargs("temp_c=%f", temp_c)) ;
    if ($value$plusargs("vdd_v=%f", vdd_v)) ;
    if ($value$plusargs("seed=%d", seed)) ;
    for (int c = 0; c < 2; c++)
      for (int r = 0; r < 16; r++) cells[c][r] = 1'b0;
    sa_q  = 1'b0;
    sa_qb = 1'b0;
  end

  // ---- equations

  function automatic real trim_mv(logic [4:0] t_l, logic [4:0] t_r, logic h_l, logic h_r);
    real t = 0.0;
    for (int k = 0; k < 5; k++) begin
      if (t_l[k]) t += w_tl[k];
      if (t_r[k]) t += w_tr[k];
    end
    if (h_l) t += w_hl;
    if (h_r) t += w_hr;
    return t;
  endfunction

  // Relative weight at temperature t, piecewise linear through -40, 27 and 125 C.
  function automatic real k_temp(real t);
    if (t <= 27.0) return ks_27 + (ks_m40 - ks_27) * (27.0 - t) / 67.0;
    return ks_27 + (ks_125 - ks_27) * (t - 27.0) / 98.0;
  endfunction

  function automatic real offset_mv(logic [4:0] t_l, logic [4:0] t_r, logic h_l, logic h_r);
    return vos_mv + trim_mv(t_l, t_r, h_l, h_r) * k_temp(temp_c)
                  * (1.0 + kv_per_v * (vdd_v - v_ref));
  endfunction

  // Gaussian draw, Box-Muller from the model's own seeded stream.
  function automatic real gauss();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // S-SB at SAE: the selected column's cells on raised word lines, each at the split.
  function automatic real v_s_mv();
    real v = 0.0;
    integer c;
    if (pch_b !== 1'b1) return 0.0;
    c = (sel0_b === 1'b0 && sel1_b !== 1'b0) ? 0 : (sel1_b === 1'b0 && sel0_b !== 1'b0) ? 1 : -1;
    if (c < 0) return 0.0;
    for (int r = 0; r < 16; r++)
      if (wl[r] === 1'b1) v += (cells[c][r] ? 1.0 : -1.0) * split_mv;
    return gain * v;
  endfunction

  function automatic real delay_ns(real e);
    real t;
    t = t_ref_ns + tau_ns * $ln(v_ref_mv / (e < 0.0 ? -e : e));
    return t < 0.01 ? 0.01 : t;
  endfunction

  // ---- write: a raised word line with its column's write enable takes D
  always @* begin
    for (int r = 0; r < 16; r++) begin
      if (wl[r] === 1'b1 && we0 === 1'b1) cells[0][r] = d;
      if (wl[r] === 1'b1 && we1 === 1'b1) cells[1][r] = d;
    end
  end

  // ---- read: the output latch clears as SAE rises and sets when the latch resolves,
  // only while SAE is still high
  always @(posedge sae) begin
    real e, t;
    integer id;
    sa_q  = 1'b0;
    sa_qb = 1'b0;
    e = v_s_mv() - offset_mv(tl, tr, hl, hr);
    if (noise_mv > 0.0) e += noise_mv * gauss();
    last_e_mv = e;
    decisions++;
    id = decisions;
    if (e != 0.0) begin
      t = delay_ns(e);
      fork begin
        #(t);
        if (sae === 1'b1 && id == decisions) begin
          sa_q  = (e < 0.0);
          sa_qb = (e > 0.0);
        end
      end join_none
    end
  end

endmodule

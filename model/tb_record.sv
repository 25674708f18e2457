`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_record.sv  read-failure record of the model, one corner
// ---------------------------------------------------------------------------

module tb_record #(
  parameter DECODE_MEM = "rtl/mostrim_decode.mem"
);
  logic        clk = 1'b0, rst_n = 1'b1;
  logic        ext_sae = 1'b0, ext_pch_b = 1'b0, d = 1'b0;
  logic [1:0]  ext_sel_b = 2'b11, ext_we = 2'b00;
  logic [15:0] wl = 16'h0000;
  wire         sae, pch_b, hl, hr, sign, cal_done, sa_q, sa_qb;
  wire  [1:0]  sel_b, we;
  wire  [4:0]  tl, tr, mag;

  mostrim_cal #(.DECODE_MEM(DECODE_MEM)) cal (
    .clk(clk), .rst_n(rst_n), .sa_q(sa_q), .sa_qb(sa_qb), .ext_sae(ext_sae),
    .ext_pch_b(ext_pch_b), .ext_sel_b(ext_sel_b), .ext_we(ext_we), .sae(sae), .pch_b(pch_b),
    .sel_b(sel_b), .we(we), .tl(tl), .tr(tr), .hl(hl), .hr(hr), .sign(sign), .mag(mag),
    .cal_done(cal_done));

  mostrim_model column (
    .wl(wl), .pch_b(pch_b), .sel0_b(sel_b[0]), .sel1_b(sel_b[1]), .we0(we[0]), .we1(we[1]),
    .d(d), .sae(sae), .tl(tl), .tr(tr), .hl(hl), .hr(hr), .sa_q(sa_q), .sa_qb(sa_qb));

  always #5 clk = ~clk;

  // ---- record settings
  real    mean_mv  = 0.0;   // raw offset of the corner's dies
  real    sigma_mv = 1.0;
  real    t_cal    = 27.0;  // calibration at power-up
  real    v_cal    = 1.8;
  real    v_other  = 1.98;  // the supply end not calibrated at
  integer dies     = 10000;
  integer draw     = 1;     // seed of the dies' offsets
  real    sae_ns   = 3.0;   // SAE high for a read, as the array holds it

  integer reads = 0, failures = 0;

  function automatic real gauss();
    real u1, u2;
    u1 = ($unsigned($random(draw)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(draw)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // ---- one write and one read of column 0, row 0, after cal_done
  task automatic write_bit(input logic value);
    @(posedge clk);
    d = value; ext_sel_b = 2'b10; ext_pch_b = 1'b1;
    #1 ext_we = 2'b01; wl[0] = 1'b1;
    #3 wl[0] = 1'b0; ext_we = 2'b00;
    #1 ext_pch_b = 1'b0;
  endtask

  task automatic read_bit(input logic value, output logic ok);
    @(posedge clk);
    ext_sel_b = 2'b10;
    #1 ext_pch_b = 1'b1; wl[0] = 1'b1;
    #1 ext_sae = 1'b1;
    #(sae_ns);
    ok = (sa_qb === value) && (sa_q === !value);
    ext_sae = 1'b0; wl[0] = 1'b0;
    #1 ext_pch_b = 1'b0;
  endtask

  // Noise-free margin of a read: the split at SAE less the offset's pull against it.
  function automatic real margin_mv(input logic value);
    real off;
    off = column.offset_mv(tl, tr, hl, hr);
    return column.gain * column.split_mv - (value ? off : -off);
  endfunction

  initial begin
    real    vos, residual, margin, m;
    integer code, fails;
    logic   ok;
    if ($value$plusargs("mean_mv=%f", mean_mv)) ;
    if ($value$plusargs("sigma_mv=%f", sigma_mv)) ;
    if ($value$plusargs("t_cal=%f", t_cal)) ;
    if ($value$plusargs("v_cal=%f", v_cal)) ;
    if ($value$plusargs("v_other=%f", v_other)) ;
    if ($value$plusargs("dies=%d", dies)) ;
    if ($value$plusargs("draw=%d", draw)) ;
    #1;

    for (int i = 0; i < dies; i++) begin
      vos = mean_mv + sigma_mv * gauss();
      column.vos_mv = vos;
      column.temp_c = t_cal;
      column.vdd_v  = v_cal;

      // calibrate, noise included
      ext_sae = 1'b0; ext_pch_b = 1'b0; ext_sel_b = 2'b11; ext_we = 2'b00;
      @(negedge clk) rst_n = 1'b0;
      @(negedge clk) rst_n = 1'b1;
      fork
        wait (cal_done === 1'b1);
        #2000;
      join_any
      if (cal_done !== 1'b1) $fatal(1, "die %0d: cal_done did not rise", i);
      #1;  // the half leg turns off at the edge that raises cal_done
      code     = sign ? -$signed({1'b0, mag}) : $signed({1'b0, mag});
      residual = column.offset_mv(tl, tr, hl, hr);

      // reads of 1 and 0 at both temperature ends and both supply ends, code held
      fails  = 0;
      margin = 1.0e9;
      for (int t = 0; t < 2; t++) begin
        for (int v = 0; v < 2; v++) begin
          column.temp_c = t ? 125.0 : -40.0;
          column.vdd_v  = v ? v_other : v_cal;
          for (int b = 0; b < 2; b++) begin
            write_bit(b[0]);
            read_bit(b[0], ok);
            reads++;
            if (!ok) fails++;
            m = margin_mv(b[0]);
            if (m < margin) margin = m;
          end
        end
      end
      failures += fails;
      // die i, vos, code, residual, least margin, failed reads
      $display("die %0d %.4f %0d %.4f %.4f %0d", i, vos, code, residual, margin, fails);
    end
    $display("dies = %0d", dies);
    $display("reads = %0d", reads);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

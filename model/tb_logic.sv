`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_logic.sv  mostrim_cal around the model, self-checking
// ---------------------------------------------------------------------------

module tb_logic #(
  parameter DECODE_MEM = "rtl/mostrim_decode.mem"
);

  // =========================================================================
  // Calibration logic and column
  // =========================================================================

  logic        clk       = 1'b0;
  logic        rst_n     = 1'b1;
  logic        ext_sae   = 1'b0;
  logic        ext_pch_b = 1'b0;
  logic [1:0]  ext_sel_b = 2'b11;
  logic [1:0]  ext_we    = 2'b00;
  logic [15:0] wl        = 16'h0000;
  logic        data      = 1'b0;
  logic        cal_q, cal_qb;
  wire         sae, pch_b, hl, hr, sign, cal_done, sa_q, sa_qb;
  wire  [1:0]  sel_b, we;
  wire  [4:0]  tl, tr, mag;

  mostrim_cal #(.DECODE_MEM(DECODE_MEM)) cal (
    .clk(clk), .rst_n(rst_n), .sa_q(cal_q), .sa_qb(cal_qb),
    .ext_sae(ext_sae), .ext_pch_b(ext_pch_b), .ext_sel_b(ext_sel_b), .ext_we(ext_we),
    .sae(sae), .pch_b(pch_b), .sel_b(sel_b), .we(we), .tl(tl), .tr(tr), .hl(hl), .hr(hr),
    .sign(sign), .mag(mag), .cal_done(cal_done));

  mostrim_model column (
    .wl(wl), .pch_b(pch_b), .sel0_b(sel_b[0]), .sel1_b(sel_b[1]), .we0(we[0]), .we1(we[1]),
    .d(data), .sae(sae), .tl(tl), .tr(tr), .hl(hl), .hr(hr), .sa_q(sa_q), .sa_qb(sa_qb));

  always #5 clk = ~clk;

  // =========================================================================
  // Checks
  // =========================================================================

  integer checks   = 0;
  integer failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("fail %s", what);
    end
  endtask

  localparam logic [24:0] RESET_VALUES = {1'b0, 1'b0, 2'b10, 2'b00, 5'd0, 5'd0,
                                          1'b0, 1'b0, 1'b0, 5'd0, 1'b0};
  wire [24:0] outs = {sae, pch_b, sel_b, we, tl, tr, hl, hr, sign, mag, cal_done};

  task automatic check_reset_values(input string when);
    check(outs === RESET_VALUES,
          $sformatf("%s: outputs %b, reset values %b", when, outs, RESET_VALUES));
  endtask

  // =========================================================================
  // Decision overrides: the latch as the logic sees it
  // =========================================================================

  logic [17:0] flip  = '0;  // swap Q and QB of decision k
  logic [17:0] unres = '0;  // Q and QB both low
  logic [17:0] high  = '0;  // Q and QB both high
  integer      fired = 0;   // decisions since reset release

  always @* begin
    cal_q  = sa_q;
    cal_qb = sa_qb;
    if (cal_done !== 1'b1 && fired >= 1 && fired <= 18) begin
      if (flip[fired - 1])  {cal_q, cal_qb} = {sa_qb, sa_q};
      if (unres[fired - 1]) {cal_q, cal_qb} = 2'b00;
      if (high[fired - 1])  {cal_q, cal_qb} = 2'b11;
    end
  end

  // =========================================================================
  // Decision trace and watch on the column
  // =========================================================================

  string      run_name     = "quiet";
  logic       watching     = 1'b0;
  logic       hostile      = 1'b0;
  logic       hostile_we   = 1'b0;
  integer     hostile_seed = 7;
  logic       pending      = 1'b0;
  string      trace_run;
  integer     trace_k;
  logic [4:0] trace_tl, trace_tr;
  logic       trace_hl, trace_hr;
  integer     owner_bad    = 0;
  integer     owner_seen   = 0;
  string      owner_first  = "";
  integer     timing_bad   = 0;
  string      timing_first = "";

  task automatic owner_fault(input string what);
    owner_bad++;
    if (owner_bad == 1) owner_first = what;
  endtask

  task automatic timing_fault(input string what);
    timing_bad++;
    if (timing_bad == 1) timing_first = what;
  endtask

  always @(posedge sae) if (cal_done === 1'b0) begin
    if (rst_n !== 1'b1) begin
      owner_fault($sformatf("SAE rose in reset at %0t", $time));
    end else begin
      if (clk !== 1'b0) timing_fault($sformatf("SAE rose with the clock high at %0t", $time));
      {trace_tl, trace_tr, trace_hl, trace_hr} = {tl, tr, hl, hr};
      trace_run = run_name;
      trace_k   = fired;
      pending   = 1'b1;
      fired++;
      // Quiet the write enables and lower the word line once the last decision has fired,
      // so that no write reaches the cells in the step where the controls pass outside.
      if (hostile && fired >= 18) begin
        hostile_we = 1'b0;
        ext_we     = 2'b00;
        wl         = 16'h0000;
      end
    end
  end

  always @(negedge sae) if (pending) begin
    pending = 1'b0;
    $display("dec %s %0d %0d %0d %0d %0d %s", trace_run, trace_k, trace_tl, trace_tr,
             trace_hl, trace_hr,
             {cal_q, cal_qb} == 2'b10 ? "1" : {cal_q, cal_qb} == 2'b01 ? "0" :
             {cal_q, cal_qb} == 2'b00 ? "u" : "h");
  end

  // code stable while SAE high
  always @(tl, tr, hl, hr) if (sae === 1'b1 && cal_done === 1'b0)
    timing_fault($sformatf("code changed with SAE high at %0t", $time));

  task automatic watch_column;
    if (watching && cal_done !== 1'b1) begin
      owner_seen++;
      if ({pch_b, sel_b, we} !== 5'b0_10_00 || (sae !== 1'b0 && sae !== 1'b1)
          || (sae === 1'b1 && (clk !== 1'b0 || rst_n !== 1'b1)))
        owner_fault($sformatf("at %0t sae %b pch_b %b sel_b %b we %b", $time, sae, pch_b,
                              sel_b, we));
    end
  endtask

  always @(clk) begin #1 watch_column(); end

  // =========================================================================
  // Hostile external controls
  // =========================================================================

  task automatic toggle_controls;
    if (hostile) begin
      {ext_sae, ext_pch_b, ext_sel_b, data} = $random(hostile_seed);
      ext_we = $random(hostile_seed);
      if (!hostile_we) ext_we = 2'b00;
    end
  endtask

  // Toggle twice a half cycle, away from the clock edges so that each sample of the column
  // sees settled outputs. A half cycle already begun stops toggling once hostile falls.
  always @(clk) if (hostile) begin
    #1.7 toggle_controls();
    #0.1 watch_column();
    #1.6 toggle_controls();
    #0.1 watch_column();
  end

  always @(posedge cal_done) if (hostile) begin
    hostile   = 1'b0;
    ext_sae   = 1'b0;
    ext_pch_b = 1'b0;
    ext_sel_b = 2'b11;
    ext_we    = 2'b00;
  end

  // =========================================================================
  // Steps of a run
  // =========================================================================

  typedef struct packed {
    logic       sign;
    logic [4:0] mag, tl, tr;
    logic       hl, hr;
  } code_t;

  function automatic code_t code_now();
    return {sign, mag, tl, tr, hl, hr};
  endfunction

  function automatic string code_text(code_t c);
    return $sformatf("sign %0d mag %0d tl %0d tr %0d hl %0d hr %0d", c.sign, c.mag, c.tl,
                     c.tr, c.hl, c.hr);
  endfunction

  task automatic begin_run(input string name);
    run_name   = name;
    fired      = 0;
    owner_bad  = 0;
    owner_seen = 0;
    timing_bad = 0;
    watching   = 1'b1;
  endtask

  task automatic assert_reset(input string name);
    @(negedge clk);
    #2 rst_n = 1'b0;
    #0.5 check_reset_values($sformatf("%s: reset asserted between edges", name));
  endtask

  task automatic hold_reset(input string name);
    repeat (2) @(posedge clk);
    #1 check_reset_values($sformatf("%s: reset held over two edges", name));
  endtask

  task automatic release_reset;
    @(negedge clk);
    #3 rst_n = 1'b1;
  endtask

  task automatic finish_calibration(output code_t code);
    integer cycles = 0;
    while (cal_done !== 1'b1 && cycles < 100) begin
      @(posedge clk) cycles++;
      #1;
    end
    watching = 1'b0;
    code     = code_now();
    check(cal_done === 1'b1 && cycles <= 48,
          $sformatf("%s: cal_done %b after %0d cycles, 48 at most", run_name, cal_done, cycles));
    check(fired == 18, $sformatf("%s: %0d decisions, 18 expected", run_name, fired));
    check(owner_bad == 0, $sformatf("%s: column not owned in %0d of %0d samples, first %s",
                                    run_name, owner_bad, owner_seen, owner_first));
    check(timing_bad == 0, $sformatf("%s: %0d timing errors, first %s", run_name, timing_bad,
                                     timing_first));
    $display("final %s %0d %0d %0d %0d %0d %0d %0d", run_name, code.sign, code.mag, code.tl,
             code.tr, code.hl, code.hr, cycles);
  endtask

  task automatic write_cell(input integer c, input integer r, input logic value);
    data  = value;
    wl[r] = 1'b1;
    #1 ext_we[c] = 1'b1;
    #2 ext_we[c] = 1'b0;
    #1 wl[r] = 1'b0;
    #1;
  endtask

  task automatic read_cell(input string name, input integer c, input integer r,
                           input logic value);
    ext_sel_b = c ? 2'b01 : 2'b10;
    ext_pch_b = 1'b1;
    wl[r]     = 1'b1;
    #1 ext_sae = 1'b1;
    #3 ext_sae = 1'b0;
    #0.5;
    check(sa_qb === value && sa_q === !value,
          $sformatf("%s: read of column %0d row %0d gave sa_q %b sa_qb %b, %0d stored", name,
                    c, r, sa_q, sa_qb, value));
    wl[r]     = 1'b0;
    ext_pch_b = 1'b0;
    ext_sel_b = 2'b11;
    #1;
  endtask

  // =========================================================================
  // Sequence
  // =========================================================================

  localparam integer ROW = 5;

  logic [11:0] rom [0:127];
  initial $readmemb(DECODE_MEM, rom);

  code_t  quiet_code, hostile_code, restart_code;
  integer reset_at = 8;

  initial begin
    logic [4:0] row_tl, row_tr;
    logic       row_hl, row_hr;
    real        e;
    integer     bad;

    void'($value$plusargs("flip=%b", flip));
    void'($value$plusargs("unres=%b", unres));
    void'($value$plusargs("high=%b", high));
    void'($value$plusargs("reset_at=%d", reset_at));

    // ---- model's decision on every decode row
    // Wait for the model to read its plusargs. With PCH_B low in calibration the split is
    // 0, so e is minus the offset.
    #0.1;
    for (int i = 0; i < 128; i++) begin
      {row_tl, row_tr, row_hl, row_hr} = rom[i];
      e = 0.0 - column.offset_mv(row_tl, row_tr, row_hl, row_hr);
      $display("model %0d %0d %0d %0d %0d %s", i, row_tl, row_tr, row_hl, row_hr,
               e < 0.0 ? "1" : e > 0.0 ? "0" : "u");
    end

    // ---- power-up reset, quiet calibration
    #0.9 rst_n = 1'b0;
    begin_run("quiet");
    #1 check_reset_values("power-up: reset asserted before any clock edge");
    hold_reset("power-up");
    release_reset();
    finish_calibration(quiet_code);

    // ---- hand-over: controls pass through
    bad = 0;
    for (int v = 0; v < 64; v++) begin
      @(negedge clk) {ext_sae, ext_pch_b, ext_sel_b, ext_we} = v[5:0];
      #1;
      if ({sae, pch_b, sel_b, we} !== v[5:0]) bad++;
    end
    check(bad == 0, $sformatf("hand-over: %0d of 64 control vectors not passed through", bad));
    {ext_sae, ext_pch_b, ext_sel_b, ext_we} = 6'b0_0_11_00;
    #2;

    // ---- hand-over: writes and reads through the model
    write_cell(0, ROW, 1'b0);
    write_cell(1, ROW, 1'b1);
    read_cell("hand-over", 0, ROW, 1'b0);
    read_cell("hand-over", 1, ROW, 1'b1);
    write_cell(0, ROW, 1'b1);
    write_cell(1, ROW, 1'b0);
    read_cell("hand-over", 0, ROW, 1'b1);
    read_cell("hand-over", 1, ROW, 1'b0);
    check(cal_done === 1'b1 && code_now() === quiet_code,
          $sformatf("hand-over: code moved to %s, cal_done %b", code_text(code_now()),
                    cal_done));

    // ---- hostile controls through a calibration
    // Hold the word line raised on a stored 1, so that a leaked PCH_B shifts the decisions
    // and a leaked write enable overwrites the cells.
    assert_reset("hostile");
    begin_run("hostile");
    hostile    = 1'b1;
    hostile_we = 1'b1;
    wl[ROW]    = 1'b1;
    hold_reset("hostile");
    release_reset();
    finish_calibration(hostile_code);
    hostile = 1'b0;
    wl      = 16'h0000;
    {ext_sae, ext_pch_b, ext_sel_b, ext_we} = 6'b0_0_11_00;
    #2;
    check(hostile_code === quiet_code, $sformatf("hostile: %s, quiet %s",
          code_text(hostile_code), code_text(quiet_code)));
    read_cell("after hostile", 0, ROW, 1'b1);
    read_cell("after hostile", 1, ROW, 1'b0);

    // ---- reset in mid-calibration
    assert_reset("cut");
    begin_run("cut");
    hold_reset("cut");
    release_reset();
    fork
      wait (fired > reset_at);
      #400;
    join_any
    check(fired > reset_at, $sformatf("cut: %0d decisions fired, reset due at decision %0d",
                                      fired, reset_at));
    #2 rst_n = 1'b0;
    #0.5 check_reset_values($sformatf("restart: reset asserted at decision %0d", reset_at));
    check(owner_bad == 0, $sformatf("cut: column not owned in %0d of %0d samples, first %s",
                                    owner_bad, owner_seen, owner_first));
    begin_run("restart");
    hold_reset("restart");
    release_reset();
    finish_calibration(restart_code);
    check(restart_code === quiet_code, $sformatf("restart: %s, quiet %s",
          code_text(restart_code), code_text(quiet_code)));

    $display("bench_checks = %0d", checks);
    $display("bench_failures = %0d", failures);
    $finish(0);
  end

  // Stop a hung sequence; the driver then finds no figures and reports a bench that did
  // not run.
  initial begin
    #20000;
    $display("watchdog: sequence still running at %0t", $time);
    $fatal(1);
  end

endmodule

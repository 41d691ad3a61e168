// ----------------------------------------------------------------------------
//  tb_snib.sv    controller closed around the analog model
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_snib;
  import snib_params::*;

  localparam real PERIOD_NS = 1e9 / FREF;
  localparam real SCLK_NS   = 100.0;
  localparam real LOCK_US   = 50.0;

  localparam logic [2:0] CTRL   = 3'd0;
  localparam logic [2:0] STATUS = 3'd1;
  localparam logic [2:0] BAND   = 3'd2;
  localparam logic [2:0] TRIM   = 3'd3;
  localparam logic [2:0] KMEAS  = 3'd6;
  localparam logic [2:0] ID     = 3'd7;

  localparam logic [7:0] ID_VALUE = 8'h53;

  // ----------------------------------------------------------------------------
  //  Settings
  // ----------------------------------------------------------------------------

  string scenario;
  int    expect_lock = 1;
  int    expect_band = -1;
  int    expect_trim = -1;
  int    expect_kmeas = -1;
  int    trim_slack  = 1;
  int    auto_recal  = 0;
  real   ring_mhz    = 0.0;

  initial begin
    if (!$value$plusargs("case=%s", scenario)) scenario = "";
    void'($value$plusargs("expect_lock=%d", expect_lock));
    void'($value$plusargs("expect_band=%d", expect_band));
    void'($value$plusargs("expect_trim=%d", expect_trim));
    void'($value$plusargs("expect_kmeas=%d", expect_kmeas));
    void'($value$plusargs("trim_slack=%d", trim_slack));
    void'($value$plusargs("auto_recal=%d", auto_recal));
    void'($value$plusargs("ring_mhz=%f", ring_mhz));
  end

  // ----------------------------------------------------------------------------
  //  Controller and model
  // ----------------------------------------------------------------------------

  logic       ref_in   = 1'b0;
  logic       rst_n;
  logic       reg_sclk = 1'b0;
  logic       reg_csn  = 1'b1;
  logic       reg_mosi = 1'b0;
  logic       reg_miso;
  logic [3:0] band, trim;
  logic       cal_lo, cal_mid, cal_hi, cp_en, en, lock;
  logic       clk_ref, fb, vco;
  real        vctrl;
  real        ring_hz  = 0.0;

  // set while lock is held with the serial port idle, which the power run dumps
  bit         holding  = 1'b0;

  snib_model #(.FINE(0)) u_model (
    .ref_in   (ref_in),
    .rst_n    (rst_n),
    .reg_sclk (reg_sclk),
    .reg_csn  (reg_csn),
    .reg_mosi (reg_mosi),
    .reg_miso (reg_miso),
    .lock     (lock),
    .v_start  (0.0),
    .ring_hz  (ring_hz),
    .clk_ref  (clk_ref),
    .fb       (fb),
    .vco      (vco),
    .band     (band),
    .trim     (trim),
    .cal_lo   (cal_lo),
    .cal_mid  (cal_mid),
    .cal_hi   (cal_hi),
    .cp_en    (cp_en),
    .en       (en),
    .vctrl    (vctrl)
  );

  // Edge-triggered flops need a falling edge to see the reset, and the fb
  // domain gets no clock before release, so rst_n starts unknown and falls.
  initial #0.1 rst_n = 1'b0;

  // ----------------------------------------------------------------------------
  //  Reference source
  // ----------------------------------------------------------------------------

  bit  ref_on   = 1'b1;
  real ref_slip = 0.0;

  // The first edge waits for the reset to be asserted.
  initial begin
    #1;
    forever begin
      if (!ref_on) begin
        ref_in = 1'b0;
        wait (ref_on);
      end
      ref_in = 1'b1;
      #(0.5 * PERIOD_NS);
      ref_in = 1'b0;
      #(0.5 * PERIOD_NS);
      if (ref_slip > 0.0) begin
        #(ref_slip);
        ref_slip = 0.0;
      end
    end
  end

  // ----------------------------------------------------------------------------
  //  Records
  // ----------------------------------------------------------------------------

  int  failures   = 0;
  real released   = 0.0;
  real lock_at    = -1.0;
  real lost_at    = -1.0;
  real cal_at     = -1.0;
  int  lock_rises = 0;

  function automatic real now_us();
    return $realtime * 1e-3;
  endfunction

  always @(posedge lock) begin
    lock_rises++;
    if (lock_at < 0.0) lock_at = now_us();
  end

  always @(negedge lock) if ($realtime > 0) lost_at = now_us();

  always @(posedge cal_lo or posedge cal_hi) cal_at = now_us();

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("check failed at %.3f us: %s", now_us(), what);
    end
  endtask

  task automatic release_reset();
    rst_n    = 1'b1;
    released = now_us();
    lock_at  = -1.0;
  endtask

  task automatic wait_us(input real span);
    #(span * 1e3);
  endtask

  // lock within the limit, or false
  task automatic wait_lock(input real limit_us, output bit locked);
    real deadline;
    deadline = now_us() + limit_us;
    while (lock !== 1'b1 && now_us() < deadline) #(PERIOD_NS);
    locked = (lock === 1'b1);
  endtask

  // As wait_lock, but STATUS is read every 2 us and the wait ends early on
  // cal_fail, which only a start write, a reference outage or a reset clears.
  // A read clears the sticky loss-of-lock bit, so only the cold start polls.
  task automatic wait_lock_or_fail(input real limit_us, output bit locked);
    real        deadline;
    real        next_poll;
    logic [7:0] status;
    deadline  = now_us() + limit_us;
    next_poll = now_us() + 2.0;
    status    = '0;
    while (lock !== 1'b1 && now_us() < deadline && status[2] !== 1'b1) begin
      #(PERIOD_NS);
      if (now_us() >= next_poll) begin
        read_reg(STATUS, status);
        next_poll = now_us() + 2.0;
      end
    end
    locked = (lock === 1'b1);
  endtask

  // fb edge minus ref edge, from the latest pair
  real ref_edge = 0.0;
  real fb_edge  = 0.0;
  always @(posedge clk_ref) ref_edge = $realtime;
  always @(posedge fb)      fb_edge  = $realtime;

  function automatic real phase_error_ps();
    real error;
    error = fb_edge - ref_edge;
    if (error >  0.5 * PERIOD_NS) error = error - PERIOD_NS;
    if (error < -0.5 * PERIOD_NS) error = error + PERIOD_NS;
    return error * 1e3;
  endfunction

  // ----------------------------------------------------------------------------
  //  Register port
  // ----------------------------------------------------------------------------

  // 16-bit frame, MSB first: write bit, 3-bit address, 4 spare bits, data.
  // Read data comes back on reg_miso over the last eight clocks.
  task automatic frame(input bit write, input logic [2:0] address, input logic [7:0] data,
                       output logic [7:0] read, input int length = 16);
    logic [15:0] word;
    word = {write, address, 4'b0, data};
    read = 'x;
    reg_csn = 1'b0;
    #(SCLK_NS);
    for (int k = 15; k > 15 - length; k--) begin
      reg_mosi = word[k];
      #(0.5 * SCLK_NS);
      reg_sclk = 1'b1;
      if (k <= 7) read[k] = reg_miso;
      #(0.5 * SCLK_NS);
      reg_sclk = 1'b0;
    end
    #(SCLK_NS);
    reg_csn = 1'b1;
    #(3 * SCLK_NS);
  endtask

  task automatic write_reg(input logic [2:0] address, input logic [7:0] data);
    logic [7:0] ignored;
    frame(1'b1, address, data, ignored);
  endtask

  task automatic read_reg(input logic [2:0] address, output logic [7:0] data);
    frame(1'b0, address, 8'h00, data);
  endtask

  // STATUS bits: lock, cal_done, cal_fail, loss of lock
  task automatic read_status(output logic [7:0] status);
    read_reg(STATUS, status);
    $display("status = %b at %.3f us", status, now_us());
  endtask

  // ----------------------------------------------------------------------------
  //  Shared steps
  // ----------------------------------------------------------------------------

  task automatic check_codes();
    logic [7:0] value;
    read_reg(BAND, value);
    check(value === {4'b0, band}, $sformatf("BAND reads %h, pins %h", value, band));
    read_reg(TRIM, value);
    check(value === {4'b0, trim}, $sformatf("TRIM reads %h, pins %h", value, trim));
    read_reg(KMEAS, value);
    $display("kmeas = %0d", value);
    if (expect_kmeas >= 0 && expect_lock != 0)
      check(value !== 8'bx && (int'(value) - expect_kmeas <= 2) && (expect_kmeas - int'(value) <= 2),
            $sformatf("trim measured %0d counts, expected %0d within 2", value, expect_kmeas));
    if (expect_band >= 0)
      check(band === expect_band, $sformatf("band %0d, expected %0d", band, expect_band));
    if (expect_trim >= 0)
      check(trim !== 4'bx && (int'(trim) - expect_trim <= trim_slack)
            && (expect_trim - int'(trim) <= trim_slack),
            $sformatf("trim %0d, expected %0d within %0d", trim, expect_trim, trim_slack));
  endtask

  // cold start to lock, or to a calibration failure
  task automatic cold_start(output bit locked);
    logic [7:0] status;
    wait_us(1.0);
    release_reset();
    if (auto_recal != 0) write_reg(CTRL, 8'h02);
    wait_lock_or_fail(expect_lock ? 70.0 : 60.0, locked);
    if (locked) begin
      $display("lock_time_us = %.4f", lock_at - released);
      check(lock_at - released <= LOCK_US, "lock later than the limit");
    end
    check(locked == (expect_lock != 0), locked ? "locked where calibration must fail"
                                               : "no lock");
    read_status(status);
    check(status[0] === locked && status[1] === locked && status[2] === !locked,
          $sformatf("STATUS %b after %s", status, locked ? "lock" : "failure"));
    check_codes();
    $display("band = %0d", band);
    $display("trim = %0d", trim);
    $display("cal_fail = %0d", status[2]);
    $display("lock = %0d", locked);
  endtask

  // lock held and settled
  task automatic hold_lock(input real span);
    real start;
    int  rises;
    holding = 1'b1;
    start = now_us();
    rises = lock_rises;
    wait_us(span);
    check(lock === 1'b1 && lost_at < start && lock_rises == rises, "lock not held");
    $display("phase_error_ps = %.3f", phase_error_ps());
    check(phase_error_ps() < 100.0 && phase_error_ps() > -100.0,
          $sformatf("phase error %.1f ps after lock", phase_error_ps()));
  endtask

  // ----------------------------------------------------------------------------
  //  Cases
  // ----------------------------------------------------------------------------

  task automatic case_cold_start();
    bit  locked;
    real span = 5.0;
    void'($value$plusargs("hold_us=%f", span));
    cold_start(locked);
    if (locked) hold_lock(span);
    else begin
      wait_us(5.0);
      check(lock === 1'b0 && lock_rises == 0, "lock after a calibration failure");
    end
  endtask

  // half a period of reference phase after lock
  task automatic case_loss_of_lock();
    bit         locked;
    real        slip_at;
    logic [3:0] band_locked, trim_locked;
    logic [7:0] status;
    cold_start(locked);
    if (!locked) return;
    wait_us(5.0);
    band_locked = band;
    trim_locked = trim;
    slip_at  = now_us();
    ref_slip = 0.5 * PERIOD_NS;
    wait_us(5.0);
    check(lost_at > slip_at, "lock kept through a reference phase jump");
    read_status(status);
    check(status[3] === 1'b1, "loss of lock not flagged");
    read_status(status);
    check(status[3] === 1'b0, "loss of lock not cleared by its read");
    wait_lock(60.0, locked);
    check(locked, "no lock after the phase jump");
    if (auto_recal != 0)
      check(cal_at > slip_at, "calibration not rerun with auto_recal");
    else begin
      check(cal_at < slip_at, "calibration rerun without auto_recal");
      check(band === band_locked && trim === trim_locked, "codes changed without auto_recal");
    end
    if (locked) hold_lock(5.0);
  endtask

  // reference stops after lock and returns
  task automatic case_ref_stop();
    bit  locked;
    real stop_at, resume_at;
    cold_start(locked);
    if (!locked) return;
    wait_us(5.0);
    stop_at = now_us();
    ref_on  = 1'b0;
    wait_us(0.5);
    check(lock === 1'b0 && cp_en === 1'b0 && cal_mid === 1'b1,
          $sformatf("0.5 us without reference: lock %b cp_en %b cal_mid %b", lock, cp_en, cal_mid));
    wait_us(4.5);
    $display("vctrl_stopped_v = %.4f", vctrl);
    check(vctrl > V_MID - 0.02 && vctrl < V_MID + 0.02,
          $sformatf("vctrl %.3f V without reference, V_mid %.3f V", vctrl, V_MID));
    resume_at = now_us();
    ref_on    = 1'b1;
    lock_at   = -1.0;
    wait_lock(60.0, locked);
    check(locked, "no lock after the reference returned");
    check(cal_at > resume_at, "calibration not rerun after the reference returned");
    if (locked) hold_lock(5.0);
  endtask

  // VCO silent from the start, with or without the CML ring
  task automatic case_vco_stall();
    bit locked;
    force u_model.u_analog.u_vco.out = 1'b0;
    ring_hz = ring_mhz * 1e6;
    expect_lock = 0;
    cold_start(locked);
    wait_us(5.0);
    check(lock_rises == 0, "lock with a stalled VCO");
  endtask

  // VCO stops after lock
  task automatic case_vco_stop();
    bit  locked;
    real stop_at;
    cold_start(locked);
    if (!locked) return;
    wait_us(3.0);
    stop_at = now_us();
    force u_model.u_analog.u_vco.out = 1'b0;
    wait_us(5.0);
    check(lost_at > stop_at && lock === 1'b0, "lock kept with the VCO stopped");
  endtask

  // reset asserted during band search
  task automatic case_reset_in_calibration();
    bit locked;
    wait_us(1.0);
    release_reset();
    wait_us(6.0);
    check(cal_mid === 1'b1 && cp_en === 1'b0 && lock === 1'b0, "not in band search at 6 us");
    rst_n = 1'b0;
    #1;
    check(lock === 1'b0 && cp_en === 1'b0 && en === 1'b0 && cal_lo === 1'b0 && cal_hi === 1'b0,
          $sformatf("outputs in reset: lock %b cp_en %b en %b cal_lo %b cal_hi %b",
                    lock, cp_en, en, cal_lo, cal_hi));
    wait_us(1.0);
    release_reset();
    wait_lock(70.0, locked);
    check(locked, "no lock after the second reset release");
    if (locked) begin
      $display("lock_time_us = %.4f", lock_at - released);
      check(lock_at - released <= LOCK_US, "lock later than the limit");
    end
    check_codes();
  endtask

  // register access, manual codes and frames that must not act
  task automatic case_registers();
    logic [7:0] value;
    bit         locked;
    wait_us(1.0);
    release_reset();
    wait_us(1.0);
    read_reg(ID, value);
    check(value === ID_VALUE, $sformatf("ID reads %h", value));
    read_reg(ID, value);
    check(value === ID_VALUE, $sformatf("ID reads %h the second time", value));

    // manual codes of the expected lock point
    write_reg(BAND, 8'(expect_band));
    write_reg(TRIM, 8'(expect_trim));
    write_reg(CTRL, 8'h05);
    wait_us(0.2);
    check(band === expect_band && trim === expect_trim,
          $sformatf("manual codes %0d and %0d on the pins, %0d and %0d written",
                    band, trim, expect_band, expect_trim));
    read_reg(CTRL, value);
    check(value === 8'h04, $sformatf("CTRL reads %h", value));

    // cut short, read-only and spare-address frames
    frame(1'b1, BAND, 8'(expect_band ^ 4'hf), value, 12);
    wait_us(0.2);
    check(band === expect_band, "a 12-bit frame changed BAND");
    write_reg(STATUS, 8'hff);
    write_reg(ID, 8'h00);
    read_reg(ID, value);
    check(value === ID_VALUE, "a write changed ID");
    read_reg(BAND, value);
    check(value === {4'b0, 4'(expect_band)}, $sformatf("BAND reads %h", value));
    read_reg(TRIM, value);
    check(value === {4'b0, 4'(expect_trim)}, $sformatf("TRIM reads %h", value));

    // the loop locks on the written codes
    wait_lock(25.0, locked);
    check(locked, "no lock in manual mode");
    check(band === expect_band && trim === expect_trim, "codes moved in manual mode");
    if (locked) hold_lock(5.0);
  endtask

  // no reference at reset release
  task automatic case_no_reference();
    bit locked;
    ref_on = 1'b0;
    wait_us(1.0);
    release_reset();
    wait_us(10.0);
    check(lock === 1'b0 && cp_en === 1'b0 && en === 1'b0,
          $sformatf("without reference: lock %b cp_en %b en %b", lock, cp_en, en));
    ref_on = 1'b1;
    wait_lock(70.0, locked);
    check(locked, "no lock once the reference started");
  endtask

  // ----------------------------------------------------------------------------
  //  Run
  // ----------------------------------------------------------------------------

  initial begin
    #0;
    if      (scenario == "cold_start")           case_cold_start();
    else if (scenario == "loss_of_lock")         case_loss_of_lock();
    else if (scenario == "ref_stop")             case_ref_stop();
    else if (scenario == "vco_stall")            case_vco_stall();
    else if (scenario == "vco_stop")             case_vco_stop();
    else if (scenario == "reset_in_calibration") case_reset_in_calibration();
    else if (scenario == "registers")            case_registers();
    else if (scenario == "no_reference")         case_no_reference();
    else check(1'b0, {"unknown case '", scenario, "'"});
    failures += u_model.u_analog.failures;
    $display("checks_failed = %0d", failures);
    $display("result = %s", failures == 0 ? "pass" : "fail");
    $display("done");
    $finish;
  end

endmodule

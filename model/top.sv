// ----------------------------------------------------------------------------
//  top.sv    Snib model: controller and analog blocks
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module snib_model
#(
  parameter bit FINE = 0
)
(
  input  logic       ref_in,
  input  logic       rst_n,
  input  logic       reg_sclk,
  input  logic       reg_csn,
  input  logic       reg_mosi,
  output logic       reg_miso,
  output logic       lock,
  input  real        v_start,
  input  real        ring_hz,
  output logic       clk_ref,
  output logic       fb,
  output logic       vco,
  output logic [3:0] band,
  output logic [3:0] trim,
  output logic       cal_lo,
  output logic       cal_mid,
  output logic       cal_hi,
  output logic       cp_en,
  output logic       en,
  output real        vctrl
);

  logic [3:0] ph;

  snib_ctrl u_ctrl (
    .clk_ref  (clk_ref),
    .rst_n    (rst_n),
    .fb       (fb),
    .ph       (ph),
    .reg_sclk (reg_sclk),
    .reg_csn  (reg_csn),
    .reg_mosi (reg_mosi),
    .reg_miso (reg_miso),
    .band     (band),
    .trim     (trim),
    .cal_lo   (cal_lo),
    .cal_mid  (cal_mid),
    .cal_hi   (cal_hi),
    .cp_en    (cp_en),
    .en       (en),
    .lock     (lock)
  );

  snib_analog #(.FINE(FINE)) u_analog (
    .ref_in  (ref_in),
    .band    (band),
    .trim    (trim),
    .cal_lo  (cal_lo),
    .cal_mid (cal_mid),
    .cal_hi  (cal_hi),
    .cp_en   (cp_en),
    .en      (en),
    .v_start (v_start),
    .ring_hz (ring_hz),
    .clk_ref (clk_ref),
    .fb      (fb),
    .ph      (ph),
    .vco     (vco),
    .vctrl   (vctrl)
  );

endmodule

// Reset pad with a two-flop synchroniser in the core clock domain

module padring (
  input  clk,
  inout  PAD,
  input  INP_SEL_H,
  input  ENABLE_H,
  input  ENABLE_VDDIO,
  input  EN_VDDIO_SIG_H,
  input  FILT_IN_H,
  input  DISABLE_PULLUP_H,
  input  soft_reset_n,
  output core_reset_n
);

  wire xres_h_n;
  reg  [1:0] sync;
  wire reset_n;

  sky130_fd_io__top_xres4v2 reset_pad (
    .PAD(PAD),
    .INP_SEL_H(INP_SEL_H),
    .ENABLE_H(ENABLE_H),
    .ENABLE_VDDIO(ENABLE_VDDIO),
    .EN_VDDIO_SIG_H(EN_VDDIO_SIG_H),
    .FILT_IN_H(FILT_IN_H),
    .DISABLE_PULLUP_H(DISABLE_PULLUP_H),
    .XRES_H_N(xres_h_n)
  );

  // asserted at once, released two clock edges after the pad
  always @(posedge clk or negedge xres_h_n)
    if (!xres_h_n)
      sync <= 2'b00;
    else
      sync <= {sync[0], 1'b1};

  assign reset_n = sync[1] & soft_reset_n;

  sky130_fd_sc_hd__buf_4 reset_buffer (.A(reset_n), .X(core_reset_n));

endmodule

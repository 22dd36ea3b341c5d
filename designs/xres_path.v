// PAD to XRES_H_N through one reset pad, for the timed path and the SDF round trip

module xres_path (
  inout  PAD,
  input  INP_SEL_H,
  input  ENABLE_H,
  input  ENABLE_VDDIO,
  input  EN_VDDIO_SIG_H,
  input  FILT_IN_H,
  input  DISABLE_PULLUP_H,
  output XRES_H_N
);

  sky130_fd_io__top_xres4v2 reset_pad (
    .PAD(PAD),
    .INP_SEL_H(INP_SEL_H),
    .ENABLE_H(ENABLE_H),
    .ENABLE_VDDIO(ENABLE_VDDIO),
    .EN_VDDIO_SIG_H(EN_VDDIO_SIG_H),
    .FILT_IN_H(FILT_IN_H),
    .DISABLE_PULLUP_H(DISABLE_PULLUP_H),
    .XRES_H_N(XRES_H_N)
  );

endmodule

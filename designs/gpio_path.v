// Flop, buffer and GPIO output driver, for the timed path from CLK to PAD

module gpio_path (
  input        CLK,
  input        D,
  input  [2:0] DM,
  input        OE_N,
  input        SLOW,
  input        INP_DIS,
  input        IB_MODE_SEL,
  input        VTRIP_SEL,
  inout        PAD
);

  wire q;
  wire out;

  sky130_fd_sc_hd__dfxtp_1 launch (
    .CLK(CLK),
    .D(D),
    .Q(q)
  );

  sky130_fd_sc_hd__buf_2 drive (
    .A(q),
    .X(out)
  );

  sky130_fd_io__top_gpiov2 gpio (
    .OUT(out),
    .PAD(PAD),
    .DM(DM),
    .OE_N(OE_N),
    .SLOW(SLOW),
    .INP_DIS(INP_DIS),
    .IB_MODE_SEL(IB_MODE_SEL),
    .VTRIP_SEL(VTRIP_SEL)
  );

endmodule

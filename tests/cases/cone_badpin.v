// The same cone with a pin that the kit cell does not have
module deck (clk,
    \d[0] ,
    y);
  input clk;
  input \d[0] ;
  output y;
  sky130_fd_sc_hd__dfrtp_1 \key_a[0]$_DFF_PN0_  (.CLK(clk), .D(\d[0] ), .RESET_B(tie), .Q(q));
  sky130_fd_sc_hd__conb_1 tie_cell (.HI(tie));
  sky130_fd_sc_hd__nand2_1 gate (.A(q), .B(clk), .Z(y));
endmodule

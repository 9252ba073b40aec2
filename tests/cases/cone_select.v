// A flip-flop, a latch and a clock buffer behind output y; the D-side gate, a second flip-flop and z are off
// y's cone
module small (clk,
    rst_n,
    d,
    e,
    y,
    z);
 input clk;
 input rst_n;
 input d;
 input e;
 output y;
 output z;

 wire clock;
 wire q;
 wire held;
 wire side;
 wire \data[1] ;

 sky130_fd_sc_hd__clkbuf_1 tree (.A(clk),
    .X(clock));
 sky130_fd_sc_hd__dfrtp_1 \flag$_DFF_PN0_  (.CLK(clock),
    .D(\data[1] ),
    .RESET_B(rst_n),
    .Q(q));
 sky130_fd_sc_hd__nand2_1 feed (.A(d),
    .B(e),
    .Y(\data[1] ));
 sky130_fd_sc_hd__dlrtp_1 hold (.D(q),
    .GATE(clock),
    .RESET_B(rst_n),
    .Q(held));
 sky130_fd_sc_hd__inv_1 out (.A(held),
    .Y(y));
 sky130_fd_sc_hd__dfrtp_1 other (.CLK(clock),
    .D(e),
    .RESET_B(rst_n),
    .Q(side));
 sky130_fd_sc_hd__buf_2 zbuf (.A(side),
    .X(z));
endmodule

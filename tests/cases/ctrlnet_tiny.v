module sopxo_ctrl (clk,
    clk_raw,
    on,
    on_hold,
    pd,
    ready);
 output clk;
 input clk_raw;
 input on;
 input on_hold;
 output pd;
 output ready;

 wire clkroot;
 wire count_clk;
 wire count_leaf;
 wire gate_n;
 wire on_b;
 wire hold_b;
 wire ready_q;
 wire ready_d;
 wire rb;
 wire \sync[0] ;
 wire \sync[1] ;
 wire hi;
 wire keep_hi;
 wire on_seen;
 wire pd_n;
 wire clk_g;
 wire \count[0] ;
 wire count_d;
 wire gate_q;
 wire seen_d;

 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk_raw (.A(clk_raw),
    .X(clkroot));
 sky130_fd_sc_hd__dlclkp_1 count_gate (.GATE(gate_n),
    .GCLK(count_clk),
    .CLK(clkroot));
 sky130_fd_sc_hd__dfrtp_1 \gate_enable$_DFF_PN0_  (.D(ready_q),
    .Q(gate_q),
    .RESET_B(hold_b),
    .CLK(clkroot));
 sky130_fd_sc_hd__dlclkp_1 clk_gate (.GATE(gate_q),
    .GCLK(clk_g),
    .CLK(clkroot));
 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_count_clk (.A(count_clk),
    .X(count_leaf));
 sky130_fd_sc_hd__inv_1 _10_ (.A(ready_q),
    .Y(gate_n));
 sky130_fd_sc_hd__dfrtp_1 \ready$_DFF_PN0_  (.D(ready_d),
    .Q(ready_q),
    .RESET_B(rb),
    .CLK(count_leaf));
 sky130_fd_sc_hd__or2_1 _11_ (.A(\count[0] ),
    .B(ready_q),
    .X(ready_d));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFFE_PN0N_  (.D(count_d),
    .Q(\count[0] ),
    .RESET_B(rb),
    .CLK(count_leaf));
 sky130_fd_sc_hd__xnor2_1 _12_ (.A(ready_q),
    .B(\count[0] ),
    .Y(count_d));
 sky130_fd_sc_hd__dfrtp_1 \sync[0]$_DFF_PN0_  (.D(hi),
    .Q(\sync[0] ),
    .RESET_B(on_b),
    .CLK(count_leaf));
 sky130_fd_sc_hd__dfrtp_1 \sync[1]$_DFF_PN0_  (.D(\sync[0] ),
    .Q(\sync[1] ),
    .RESET_B(on_b),
    .CLK(count_leaf));
 sky130_fd_sc_hd__conb_1 \sync[0]$_DFF_PN0__1  (.HI(hi));
 sky130_fd_sc_hd__dlygate4sd3_1 hold1 (.A(\sync[1] ),
    .X(rb));
 sky130_fd_sc_hd__clkbuf_2 input1 (.A(on),
    .X(on_b));
 sky130_fd_sc_hd__clkbuf_2 input2 (.A(on_hold),
    .X(hold_b));
 sky130_fd_sc_hd__or2_1 _15_ (.A(on_b),
    .B(gate_q),
    .X(seen_d));
 sky130_fd_sc_hd__dlxtn_1 \on_seen$_DLATCH_N_  (.D(seen_d),
    .Q(on_seen),
    .GATE_N(clkroot));
 sky130_fd_sc_hd__conb_1 _14_ (.HI(keep_hi));
 sky130_fd_sc_hd__nand3_1 _13_ (.A(on_seen),
    .B(hold_b),
    .C(keep_hi),
    .Y(pd_n));
 sky130_fd_sc_hd__clkbuf_2 output3 (.A(clk_g),
    .X(clk));
 sky130_fd_sc_hd__clkbuf_2 output4 (.A(pd_n),
    .X(pd));
 sky130_fd_sc_hd__clkbuf_2 output5 (.A(ready_q),
    .X(ready));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__decap_3 FILLER_0_0 ();
endmodule

// small routed netlist in the form the flow writes
module chrys_seq (enl,
    filt,
    gate,
    iclk,
    ready,
    supok);
 input enl;
 output filt;
 output gate;
 input iclk;
 output ready;
 input supok;

 wire clear_n;
 wire \low[0] ;
 wire net5;

 sky130_fd_sc_hd__and2_1 _13_ (.A(enl),
    .B(1'b1),
    .X(clear_n));
 sky130_fd_sc_hd__dfrtp_1 \low[0]$_DFF_PN0_  (.CLK(iclk),
    .D(clear_n),
    .RESET_B(clear_n),
    .Q(\low[0] ));
 sky130_fd_sc_hd__buf_1 output1 (.A(\low[0] ),
    .X(gate));
 sky130_fd_sc_hd__buf_1 output2 (.A(\low[0] ),
    .X(net5));
 sky130_fd_sc_hd__conb_1 tie (.LO(ready),
    .HI());
 assign filt = net5;
endmodule

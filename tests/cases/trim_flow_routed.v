module trim_sar (clk,
    done,
    code);
 input clk;
 output done;
 output [1:0] code;

 wire _050_;
 wire _051_;
 wire \phase[0] ;
 wire \phase[1] ;

 sky130_fd_sc_hd__ha_1 _105_ (.A(\phase[0] ),
    .B(\phase[1] ),
    .COUT(_050_),
    .SUM(_051_));
 sky130_fd_sc_hd__dfxtp_1 _106_ (.CLK(clk),
    .D(_050_),
    .Q(\phase[0] ));
 sky130_fd_sc_hd__dfxtp_1 _107_ (.CLK(clk),
    .D(\phase[0] ),
    .Q(\phase[1] ));
 sky130_fd_sc_hd__buf_2 output9 (.A(\phase[1] ),
    .X(done));
 sky130_fd_sc_hd__buf_2 output10 (.A(\phase[0] ),
    .X(code[0]));
endmodule

// Trim logic parameters without the guard interval
module titrim_ctrl_no_guard;
    localparam int Threshold32 = 1;
    localparam int Threshold128 = 1;
    localparam int Threshold1024 = 2;
    localparam int Threshold4096 = 4;
endmodule

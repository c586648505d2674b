// Trim logic parameters in the form that rtl/titrim_ctrl.sv declares them, with unequal thresholds
module titrim_ctrl_thresholds;
    localparam int Threshold32 = 1;
    localparam int Threshold128 = 3;
    localparam int Threshold1024 = 5;
    localparam int Threshold4096 = 16;

    localparam int GuardCycles = 128;
    localparam int GuardBits = $clog2(GuardCycles);
endmodule

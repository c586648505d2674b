// Trim logic of the titrim stage. It sends the PN sequence that swaps the MDAC capacitors and the
// detector's charge, and restarts the detector at every 128-cycle guard interval, or once per window when
// the window is shorter. Each interval's count of detector decisions is added to an accumulator unless the
// interval had an over-range cycle or fewer than a quarter of its cycles with D != 0. At the end of each
// window the 7-bit thermometer trim code moves one step when the accumulator has passed the threshold.

`timescale 1ns/1ps

module titrim_ctrl (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         cal_en,
    input  logic [1:0]   win_sel,
    input  logic         load_en,
    input  logic [6:0]   load_code,
    input  logic         det_bit,
    input  logic         d_hi,
    input  logic         d_lo,
    input  logic         ovr,
    output logic         pn,
    output logic         win_start,
    output logic [6:0]   trim_code,
    output logic [126:0] therm
);

    // Step thresholds on the accumulated count, one per window length
    // Long windows step only when the count, accumulated over windows, reaches the threshold, because
    // near the match one window's count is barely above its noise and stepping on every window makes the
    // settled code wander. The model's study (model/threshold_study.py) set the 4096-cycle threshold: 32 votes of
    // 128-cycle intervals gave the smallest worst residual with a detector inside its budget.
    localparam int Threshold32 = 1;
    localparam int Threshold128 = 1;
    localparam int Threshold1024 = 2;
    localparam int Threshold4096 = 32;

    // Guard interval, a power of two no longer than the longest window
    localparam int GuardCycles = 128;
    localparam int GuardBits = $clog2(GuardCycles);

    localparam int ActiveWidth = GuardBits + 1;
    localparam int CountWidth = GuardBits + 2;
    localparam int AccWidth = 16;

    // Window length and threshold
    logic [11:0] last_cycle;
    logic signed [AccWidth-1:0] threshold;

    always_comb begin
        case (win_sel)
            2'd0: begin last_cycle = 12'd31;   threshold = AccWidth'(Threshold32); end
            2'd1: begin last_cycle = 12'd127;  threshold = AccWidth'(Threshold128); end
            2'd2: begin last_cycle = 12'd1023; threshold = AccWidth'(Threshold1024); end
            default: begin last_cycle = 12'd4095; threshold = AccWidth'(Threshold4096); end
        endcase
    end

    // Cycle counter
    logic [11:0] cycle;
    logic [11:0] cycle_next;

    // Loading a code holds the counter at the window start, so the first window after a load is whole.
    assign cycle_next = (load_en || cycle >= last_cycle) ? 12'd0 : cycle + 12'd1;

    // Guard interval position
    // Windows of 32 and 128 cycles are one interval. Longer ones are cut into intervals of GuardCycles,
    // so the low bits of the cycle count give the position within the interval.
    logic [GuardBits-1:0] position;
    logic [GuardBits-1:0] position_last;

    assign position = cycle[GuardBits-1:0];
    assign position_last = (last_cycle < 12'(GuardCycles)) ? last_cycle[GuardBits-1:0] : {GuardBits{1'b1}};

    // PN and interval start
    // The first 16 chips of each 32-cycle block come from the LFSR and the next 16 are their complements,
    // so every block aligned to an interval start holds 16 of each. The LFSR advances 16 bits per block
    // and its period of 32767 makes the sequence far longer than the longest window. half[0] resets to 1,
    // the chip that pn sends in cycle 0 after reset, so cycle 16 sends a 0 and the first block is balanced.
    logic [14:0] lfsr;
    logic [15:0] half;
    logic        lfsr_bit;

    assign lfsr_bit = lfsr[14] ^ lfsr[13];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= 12'd0;
            win_start <= 1'b1;
            lfsr <= 15'h2ad3;
            half <= 16'd1;
            pn <= 1'b1;
        end else begin
            cycle <= cycle_next;
            win_start <= (cycle_next[GuardBits-1:0] == '0);
            if (!cycle_next[4]) begin
                lfsr <= {lfsr[13:0], lfsr_bit};
                half[cycle_next[3:0]] <= lfsr_bit;
                pn <= lfsr_bit;
            end else begin
                pn <= ~half[cycle_next[3:0]];
            end
        end
    end

    // Decision capture
    // Take det_bit on the falling edge. The detector decides at the very end of p2, just before the
    // rising edge, and its latch holds the decision through the whole next cycle.
    logic det_sample;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) det_sample <= 1'b0;
        else        det_sample <= det_bit;
    end

    // Index of the previous cycle
    // At the rising edge that starts cycle k, cycle still holds k-1, and d_hi, d_lo and ovr still hold
    // cycle k-1's decision. det_sample holds the detector decision of cycle k-2, whose index is cycle_d1.
    logic [11:0] cycle_d1;
    logic        valid;
    logic        valid_d1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle_d1 <= 12'd0;
            valid <= 1'b0;
            valid_d1 <= 1'b0;
        end else begin
            cycle_d1 <= cycle;
            valid <= 1'b1;
            valid_d1 <= valid;
        end
    end

    // Activity guard
    logic [ActiveWidth-1:0] active;
    logic [ActiveWidth-1:0] active_done;
    logic                   d_nonzero;

    assign d_nonzero = d_hi ^ d_lo;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= '0;
            active_done <= '0;
        end else if (valid) begin
            if (position == '0) active <= {{(ActiveWidth-1){1'b0}}, d_nonzero};
            else                active <= active + {{(ActiveWidth-1){1'b0}}, d_nonzero};
            if (position == position_last) active_done <= active + {{(ActiveWidth-1){1'b0}}, d_nonzero};
        end
    end

    // Over-range guard
    logic over;
    logic over_done;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            over <= 1'b0;
            over_done <= 1'b1;
        end else if (valid) begin
            if (position == '0) over <= ovr;
            else                over <= over | ovr;
            if (position == position_last) over_done <= over | ovr;
        end
    end

    // Decision count
    // The first feedback of an interval is forced positive, so the count starts at +1 and the interval's
    // N decisions follow as +1 or -1 each.
    logic signed [CountWidth-1:0] count;
    logic signed [CountWidth-1:0] count_total;
    logic signed [CountWidth-1:0] decision;
    logic                         interval_done;
    logic                         window_done;

    assign decision = det_sample ? CountWidth'(1) : -CountWidth'(1);
    assign interval_done = valid_d1 && (cycle_d1[GuardBits-1:0] == position_last);
    assign window_done = valid_d1 && (cycle_d1 == last_cycle);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
        end else if (valid_d1) begin
            if (cycle_d1[GuardBits-1:0] == '0) count <= CountWidth'(1) + decision;
            else                               count <= count + decision;
        end
    end

    assign count_total = count + decision;

    // Accumulator and trim code
    // Every interval that passes both guards adds its count, but the code moves only at the end of a
    // window, so it takes at most one step per window. The accumulator carries over until a step.
    logic signed [AccWidth-1:0] acc;
    logic signed [AccWidth-1:0] acc_next;
    logic                       interval_used;
    logic [ActiveWidth-1:0]     quarter;

    assign quarter = ({1'b0, position_last} + ActiveWidth'(1)) >> 2;
    assign interval_used = interval_done && cal_en && !over_done && (active_done >= quarter);
    assign acc_next = interval_used ? acc + {{(AccWidth-CountWidth){count_total[CountWidth-1]}}, count_total} : acc;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_code <= 7'd64;
            acc <= '0;
        end else if (load_en) begin
            trim_code <= load_code;
            acc <= '0;
        end else if (!cal_en) begin
            acc <= '0;
        end else if (window_done) begin
            if (acc_next >= threshold) begin
                if (trim_code != 7'd127) trim_code <= trim_code + 7'd1;
                acc <= '0;
            end else if (acc_next <= -threshold) begin
                if (trim_code != 7'd0) trim_code <= trim_code - 7'd1;
                acc <= '0;
            end else begin
                acc <= acc_next;
            end
        end else begin
            acc <= acc_next;
        end
    end

    // Thermometer decode
    always_comb begin
        for (int i = 0; i < 127; i++) therm[i] = (i < trim_code);
    end

endmodule

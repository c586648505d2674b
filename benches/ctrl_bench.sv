// Self-checking bench of titrim_ctrl against a cycle model of the trim loop.
// The model keeps its own cycle count, interval sums, accumulator and code from the bench's own stimulus,
// and every cycle compares the code, the thermometer lines, win_start, the accumulator and the PN balance
// with the logic.

`timescale 1ns/1ps

module ctrl_bench;

    logic         clk = 1'b0;
    logic         rst_n = 1'bx;
    logic         cal_en = 1'b0;
    logic [1:0]   win_sel = 2'd0;
    logic         load_en = 1'b0;
    logic [6:0]   load_code = 7'd0;
    logic         det_bit = 1'b0;
    logic         d_hi = 1'b0;
    logic         d_lo = 1'b0;
    logic         ovr = 1'b0;
    wire          pn;
    wire          win_start;
    wire [6:0]    trim_code;
    wire [126:0]  therm;

    titrim_ctrl dut (
        .clk, .rst_n, .cal_en, .win_sel, .load_en, .load_code, .det_bit, .d_hi, .d_lo, .ovr,
        .pn, .win_start, .trim_code, .therm
    );

    always #50 clk = ~clk;

    int failures = 0;
    int unknown_after_reset = 0;
    int seed = 7;

    // Model state
    int  model_cycle;
    int  model_code;
    int  model_acc;
    int  model_count;
    int  model_active;
    bit  model_over;
    int  pending_count;
    int  pending_active;
    bit  pending_over;
    bit  pending_window_end;
    int  pending_at;
    int  cycle_index;
    int  block_ones;
    int  window_length;
    int  interval_length;
    int  threshold;
    int  decision_bias;
    int  idle_share;
    int  burst_permille;
    bit  scheduled_bursts;
    bit  previous_det;
    int  previous_cycle;
    int  intervals_seen;
    int  intervals_left_out;
    int  intervals_with_burst;
    int  burst_start [3] = '{200, 1791, 3070};

    // Thresholds and guard length as the logic holds them
    function automatic int threshold_of(input logic [1:0] select);
        case (select)
            2'd0: return dut.Threshold32;
            2'd1: return dut.Threshold128;
            2'd2: return dut.Threshold1024;
            default: return dut.Threshold4096;
        endcase
    endfunction

    function automatic int length_of(input logic [1:0] select);
        return 32 << (select == 2'd0 ? 0 : select == 2'd1 ? 2 : select == 2'd2 ? 5 : 7);
    endfunction

    function automatic int interval_of(input logic [1:0] select);
        return length_of(select) < dut.GuardCycles ? length_of(select) : dut.GuardCycles;
    endfunction

    // Over-range bursts at fixed window positions
    // The second burst starts on the last cycle of a guard interval and the third ends on the first
    // cycle of one, so each leaves out two intervals.
    localparam int BurstLength = 3;

    function automatic bit in_burst(input int position);
        foreach (burst_start[i])
            if (position >= burst_start[i] && position < burst_start[i] + BurstLength) return 1;
        return 0;
    endfunction

    function automatic bit holds_burst(input int position);
        int interval;
        interval = position / interval_length;
        foreach (burst_start[i])
            if (burst_start[i] / interval_length <= interval
                && (burst_start[i] + BurstLength - 1) / interval_length >= interval) return 1;
        return 0;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0t: %s", $time, what);
    endtask

    // Reset test
    task automatic check_known(input string when);
        if ($isunknown({pn, win_start, trim_code, therm})) begin
            unknown_after_reset++;
            $display("unknown output %s at %0t", when, $time);
        end
    endtask

    // PN balance of the first window after reset
    // Reset is pulsed while clk is high, so the cycle in which it ends is cycle 0 of the first window.
    task automatic check_reset_balance(input logic [1:0] select);
        int ones;
        int window_ones;
        int length;
        int interval;
        length = length_of(select);
        interval = interval_of(select);
        win_sel = select;
        @(posedge clk);
        #10 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        ones = 0;
        window_ones = 0;
        for (int i = 0; i < length; i++) begin
            @(negedge clk);
            if (i < 3) check_known($sformatf("after reset, win_sel %0d", select));
            if (i == 0 && pn !== 1'b1) fail($sformatf("pn %b in cycle 0 after reset, win_sel %0d", pn, select));
            if (i == 16 && pn !== 1'b0) fail($sformatf("pn %b in cycle 16 after reset, win_sel %0d", pn, select));
            if (win_start !== (i % interval == 0))
                fail($sformatf("win_start %b in cycle %0d after reset, win_sel %0d", win_start, i, select));
            if (pn === 1'b1) begin
                ones++;
                window_ones++;
            end
            if (i % 32 == 31) begin
                if (ones != 16)
                    fail($sformatf("PN block at cycle %0d after reset with %0d ones, win_sel %0d", i - 31, ones,
                                   select));
                ones = 0;
            end
        end
        if (window_ones != length / 2)
            fail($sformatf("first window after reset with %0d ones of %0d, win_sel %0d", window_ones, length, select));
    endtask

    // One cycle of stimulus and checks, from the rising edge that starts it
    task automatic run_cycle();
        logic want_hi, want_lo;
        int roll;

        @(posedge clk);
        #1;

        // model of the edge that started this cycle
        if (load_en) begin
            model_code = load_code;
            model_acc = 0;
            model_cycle = 0;
            pending_at = -1;
        end else begin
            if (pending_at == cycle_index) begin
                if (!cal_en) begin
                    model_acc = 0;
                end else begin
                    if (!pending_over && pending_active >= interval_length / 4) model_acc += pending_count;
                    if (pending_window_end) begin
                        if (model_acc >= threshold) begin
                            if (model_code < 127) model_code++;
                            model_acc = 0;
                        end else if (model_acc <= -threshold) begin
                            if (model_code > 0) model_code--;
                            model_acc = 0;
                        end
                    end
                end
            end else if (!cal_en) begin
                model_acc = 0;
            end
            model_cycle = (previous_cycle + 1) % window_length;
        end

        if (trim_code !== model_code[6:0]) fail($sformatf("code %0d, model %0d", trim_code, model_code));
        for (int i = 0; i < 127; i++)
            if (therm[i] !== (i < model_code)) begin
                fail($sformatf("therm[%0d] wrong for code %0d", i, model_code));
                break;
            end
        if (win_start !== (model_cycle % interval_length == 0))
            fail($sformatf("win_start %b in cycle %0d", win_start, model_cycle));
        if ($signed(dut.acc) != model_acc) fail($sformatf("accumulator %0d, model %0d", $signed(dut.acc), model_acc));

        // PN balance per aligned 32-cycle block
        if (model_cycle % 32 == 0) block_ones = 0;
        block_ones += pn;
        if (model_cycle % 32 == 31 && block_ones != 16) fail($sformatf("PN block with %0d ones", block_ones));

        // previous cycle's detector decision, which the logic takes at this cycle's falling edge
        det_bit = previous_det;

        // this cycle's decision stimulus, held until the next falling edge
        roll = $urandom_range(99);
        // A negative bias alternates the decisions, so each interval counts exactly +1. With scheduled
        // bursts, an interval holding one counts 1 - N instead, which would turn the loop if it were used.
        if (scheduled_bursts && holds_burst(model_cycle)) previous_det = 0;
        else if (decision_bias < 0) previous_det = (model_cycle % 2 == 0);
        else previous_det = ($urandom_range(99) < decision_bias);
        if (roll < idle_share) begin
            want_hi = 0;
            want_lo = 0;
        end else begin
            want_hi = $urandom_range(1);
            want_lo = !want_hi;
        end

        @(negedge clk);
        d_hi = want_hi;
        d_lo = want_lo;
        if (scheduled_bursts) ovr = in_burst(model_cycle);
        else ovr = ($urandom_range(999) < burst_permille);

        // interval sums for the model
        if (model_cycle % interval_length == 0) begin
            model_count = 1;
            model_active = 0;
            model_over = 0;
        end
        model_count += previous_det ? 1 : -1;
        model_active += (want_hi ^ want_lo);
        model_over |= ovr;
        if (model_cycle % interval_length == interval_length - 1) begin
            pending_count = model_count;
            pending_active = model_active;
            pending_over = model_over;
            pending_window_end = (model_cycle == window_length - 1);
            pending_at = cycle_index + 2;
            intervals_seen++;
            if (model_over) intervals_left_out++;
            if (scheduled_bursts && holds_burst(model_cycle)) intervals_with_burst++;
        end

        previous_cycle = model_cycle;
        cycle_index++;
    endtask

    task automatic run_windows(input logic [1:0] select, input int windows, input int bias, input int idle,
                               input int over_permille);
        decision_bias = bias;
        idle_share = idle;
        burst_permille = over_permille;
        repeat (windows * window_length) run_cycle();
    endtask

    task automatic load(input logic [1:0] select, input int code);
        @(negedge clk);
        win_sel = select;
        window_length = length_of(select);
        interval_length = interval_of(select);
        threshold = threshold_of(select);
        load_en = 1'b1;
        load_code = code[6:0];
        run_cycle();
        load_en = 1'b0;
    endtask

    // Over-range bursts of a few cycles in every window
    // Only the intervals that hold a burst may be left out, and the other intervals must still step the
    // code up, by one step in each window when the window's used count reaches the threshold.
    task automatic run_overrange_case(input int windows);
        int code_before;
        code_before = trim_code;
        intervals_seen = 0;
        intervals_left_out = 0;
        intervals_with_burst = 0;
        scheduled_bursts = 1;
        run_windows(2'd3, windows, -1, 10, 0);
        scheduled_bursts = 0;
        $display("over-range case: %0d of %0d intervals left out, %0d held bursts, code %0d to %0d",
                 intervals_left_out, intervals_seen, intervals_with_burst, code_before, trim_code);
        if (intervals_left_out != intervals_with_burst)
            fail($sformatf("%0d intervals left out for %0d holding bursts", intervals_left_out,
                           intervals_with_burst));
        if (trim_code <= code_before) fail($sformatf("over-range case: code %0d did not step up", trim_code));
    endtask

    // PN period over the longest window
    bit pn_history [0:16383];

    task automatic check_period();
        int shortest;
        bit differs;
        for (int i = 0; i < 16384; i++) begin
            @(negedge clk);
            pn_history[i] = pn;
        end
        shortest = 0;
        for (int period = 1; period <= 8192 && shortest == 0; period++) begin
            differs = 0;
            for (int i = 0; i + period < 16384 && !differs; i++)
                if (pn_history[i] != pn_history[i + period]) differs = 1;
            if (!differs) shortest = period;
        end
        if (shortest != 0 && shortest <= 4096) fail($sformatf("PN repeats every %0d cycles", shortest));
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 7;
        void'($urandom(seed));

        // reset with every input known
        #1 rst_n = 1'b0;
        #20;
        check_known("in reset");
        #169;
        check_known("in reset");
        rst_n = 1'b1;
        repeat (3) begin
            @(negedge clk);
            check_known("after reset");
        end
        if (trim_code !== 7'd64) fail($sformatf("reset code %0d, expected 64", trim_code));

        // first window after reset at every window length
        for (int select = 0; select < 4; select++) check_reset_balance(select[1:0]);

        // model starts from a load, which also restarts the window
        cycle_index = 0;
        previous_cycle = -1;
        pending_at = -1;
        model_acc = 0;
        scheduled_bursts = 0;
        cal_en = 1'b1;

        // 32-cycle windows: steady decisions both ways, idle and over-range windows, freeze
        load(2'd0, 32);
        run_windows(2'd0, 6, 90, 10, 0);
        run_windows(2'd0, 6, 10, 10, 0);
        run_windows(2'd0, 4, 90, 85, 0);
        run_windows(2'd0, 4, 90, 10, 100);
        cal_en = 1'b0;
        run_windows(2'd0, 3, 90, 10, 0);
        cal_en = 1'b1;
        run_windows(2'd0, 4, 50, 20, 0);

        // rails
        load(2'd0, 126);
        run_windows(2'd0, 4, 95, 10, 0);
        load(2'd0, 1);
        run_windows(2'd0, 4, 5, 10, 0);

        // 128-cycle windows
        load(2'd1, 64);
        run_windows(2'd1, 4, 70, 10, 0);
        run_windows(2'd1, 4, 30, 30, 0);
        run_windows(2'd1, 3, -1, 10, 0);

        // 1024 and 4096-cycle windows, near the match where the count sits near its threshold
        load(2'd2, 64);
        run_windows(2'd2, 4, 50, 10, 0);
        run_windows(2'd2, 2, 60, 10, 0);
        run_windows(2'd2, 5, -1, 10, 0);
        load(2'd3, 64);
        run_windows(2'd3, 3, 50, 10, 0);
        run_windows(2'd3, 2, 55, 10, 0);
        run_windows(2'd3, 6, -1, 10, 0);

        // Few intervals pass the activity guard, so the accumulator carries over between windows
        load(2'd2, 64);
        run_windows(2'd2, 4, -1, 76, 0);
        load(2'd3, 64);
        run_windows(2'd3, 4, -1, 80, 0);

        // over-range cycles now and then, and bursts at fixed positions
        load(2'd2, 64);
        run_windows(2'd2, 4, 60, 10, 2);
        load(2'd3, 64);
        run_overrange_case(4);

        // PN period with the longest window
        check_period();

        $display("failures = %0d", failures);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish;
    end

endmodule

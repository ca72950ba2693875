`timescale 1ns / 1fs

module release_harness;

    localparam int MAX_OFFSETS = 64;
    localparam int MAX_DELAYS = 256;
    localparam int CONVERSIONS = 7;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        test_fast = 1'b0;
    logic        start = 1'b0;
    logic        vco_a = 1'b0;
    logic        vco_b = 1'b0;
    logic [11:0] count_a, count_b;
    logic        done;
    logic        sel_rail, sel_lo, sel_hi;
    logic [4:0]  trim;
    logic        trim_half;
    logic        cal_done;
    logic [11:0] lo_a, lo_b, hi_a, hi_b;

    bosc_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .test_fast (test_fast),
        .start     (start),
        .vco_a     (vco_a),
        .vco_b     (vco_b),
        .count_a   (count_a),
        .count_b   (count_b),
        .done      (done),
        .sel_rail  (sel_rail),
        .sel_lo    (sel_lo),
        .sel_hi    (sel_hi),
        .trim      (trim),
        .trim_half (trim_half),
        .cal_done  (cal_done),
        .lo_a      (lo_a),
        .lo_b      (lo_b),
        .hi_a      (hi_a),
        .hi_b      (hi_b)
    );

    always #5 clk = ~clk;

    // rings and timings, written by model/startup.py
    real step_hz, half_hz;
    int  offsets = 0;
    int  delays = 0;
    real frequency_a [3 * MAX_OFFSETS];
    real frequency_b [3 * MAX_OFFSETS];
    int  delay_ns [MAX_DELAYS];

    task automatic read_table(input string path);
        int file, status;
        real a_mid, a_lo, a_hi, b_mid, b_lo, b_hi;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("harness: cannot open %s", path);
            $finish;
        end
        status = $fscanf(file, "trim %f %f\n", step_hz, half_hz);
        if (status != 2) begin
            $display("harness: bad trim line in %s", path);
            $finish;
        end
        status = $fscanf(file, "delays %d\n", delays);
        if (status != 1 || delays < 1 || delays > MAX_DELAYS) begin
            $display("harness: bad delay count in %s", path);
            $finish;
        end
        for (int k = 0; k < delays; k++) begin
            status = $fscanf(file, "%d\n", delay_ns[k]);
            if (status != 1 || delay_ns[k] < 20) begin
                $display("harness: bad delay line %0d in %s", k + 1, path);
                $finish;
            end
        end
        status = $fscanf(file, "offsets %d\n", offsets);
        if (status != 1 || offsets < 1 || offsets > MAX_OFFSETS) begin
            $display("harness: bad offset count in %s", path);
            $finish;
        end
        for (int k = 0; k < offsets; k++) begin
            status = $fscanf(file, "%f %f %f %f %f %f\n", a_mid, a_lo, a_hi, b_mid, b_lo, b_hi);
            if (status != 6) begin
                $display("harness: bad offset line %0d in %s", k + 1, path);
                $finish;
            end
            frequency_a[3 * k] = a_mid;
            frequency_a[3 * k + 1] = a_lo;
            frequency_a[3 * k + 2] = a_hi;
            frequency_b[3 * k] = b_mid;
            frequency_b[3 * k + 1] = b_lo;
            frequency_b[3 * k + 2] = b_hi;
        end
        $fclose(file);
    endtask

    // 0 both calibration levels, 1 cal_lo, 2 cal_hi, -1 otherwise
    function automatic int level();
        case ({sel_rail, sel_lo, sel_hi})
            3'b011:  return 0;
            3'b010:  return 1;
            3'b001:  return 2;
            default: return -1;
        endcase
    endfunction

    // Both rings are stopped while rst_n is low and start together at its
    // release, low and with phase zero. Each keeps its phase when its
    // frequency moves, and toggles where its phase crosses a half cycle.
    int  offset = 0;
    int  generation = 0;
    real phase_a, phase_b;
    real since_ns;
    real hz_a, hz_b;

    function automatic real now_a();
        return phase_a + hz_a * ($realtime - since_ns) * 1e-9;
    endfunction

    function automatic real now_b();
        return phase_b + hz_b * ($realtime - since_ns) * 1e-9;
    endfunction

    // after a retune, the rest of the half cycle first
    task automatic ring_a(input int run);
        real half_ns;
        half_ns = 0.5e9 / hz_a;
        #((1.0 - 2.0 * (phase_a - $floor(2.0 * phase_a) / 2.0)) * half_ns);
        while (run == generation) begin
            vco_a = ~vco_a;
            #(half_ns);
        end
    endtask

    task automatic ring_b(input int run);
        real half_ns;
        half_ns = 0.5e9 / hz_b;
        #((1.0 - 2.0 * (phase_b - $floor(2.0 * phase_b) / 2.0)) * half_ns);
        while (run == generation) begin
            vco_b = ~vco_b;
            #(half_ns);
        end
    endtask

    task automatic retune();
        int selected;
        selected = level();
        if (selected < 0)
            return;
        phase_a = now_a();
        phase_b = now_b();
        since_ns = $realtime;
        hz_a = frequency_a[3 * offset + selected];
        hz_b = frequency_b[3 * offset + selected] + step_hz * (real'(trim) - 16.0) + (trim_half ? half_hz : 0.0);
        generation++;
        fork
            ring_a(generation);
            ring_b(generation);
        join_none
    endtask

    bit running = 1'b0;

    always @(sel_rail or sel_lo or sel_hi or trim or trim_half)
        if (running)
            retune();

    // one calibration from reset release, the first start delay_ns after it
    task automatic calibrate(input int delay);
        int conversions;
        running = 1'b0;
        generation++;
        vco_a = 1'b0;
        vco_b = 1'b0;
        @(posedge clk);
        #2 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;
        phase_a = 0.0;
        phase_b = 0.0;
        since_ns = $realtime;
        hz_a = 1.0;
        hz_b = 1.0;
        running = 1'b1;
        retune();

        #(delay) start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        conversions = 0;
        while (!cal_done && conversions < CONVERSIONS + 2) begin
            @(posedge done);
            conversions++;
            if (!cal_done) begin
                repeat (8) @(posedge clk);
                #1 start = 1'b1;
                @(posedge clk);
                #1 start = 1'b0;
            end
        end
        #1;
        $display("case %0d delay %0d conversions %0d trim %0d half %0d lo_a %0d lo_b %0d hi_a %0d hi_b %0d",
                 offset, delay, conversions, trim, trim_half, lo_a, lo_b, hi_a, hi_b);
    endtask

    string path;

    initial begin
        if (!$value$plusargs("table=%s", path)) begin
            $display("harness: no +table");
            $finish;
        end
        if ($test$plusargs("fast"))
            test_fast = 1'b1;
        read_table(path);

        // watchdog in simulated time, 6 us a case at 200 ns and 40 us at 4 us
        fork
            begin
                #((test_fast ? 6000.0 : 40000.0) * offsets * delays);
                $display("harness: watchdog");
                $finish;
            end
        join_none

        for (offset = 0; offset < offsets; offset++)
            for (int k = 0; k < delays; k++)
                calibrate(delay_ns[k]);
        $display("harness: end");
        $finish;
    end

endmodule

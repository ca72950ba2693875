`timescale 1ns / 1fs

module sequencer_harness;

    localparam int MAX_ENTRIES = 512;
    localparam int MAX_CONVERSIONS = 16;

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

    // frequency table and ring phases, written by model/sequencer.py
    int  entries = 0;
    int  entry_select [MAX_ENTRIES];
    int  entry_code [MAX_ENTRIES];
    int  entry_half [MAX_ENTRIES];
    real entry_a [MAX_ENTRIES];
    real entry_b [MAX_ENTRIES];
    int  conversions = 0;
    real phase_a [MAX_CONVERSIONS];
    real phase_b [MAX_CONVERSIONS];

    task automatic read_table(input string path);
        int file, status;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("harness: cannot open %s", path);
            $finish;
        end
        status = $fscanf(file, "conversions %d\n", conversions);
        if (status != 1 || conversions < 1 || conversions > MAX_CONVERSIONS) begin
            $display("harness: bad conversion count in %s", path);
            $finish;
        end
        for (int k = 0; k < conversions; k++) begin
            status = $fscanf(file, "%f %f\n", phase_a[k], phase_b[k]);
            if (status != 2) begin
                $display("harness: bad phase line %0d in %s", k + 1, path);
                $finish;
            end
        end
        status = $fscanf(file, "entries %d\n", entries);
        if (status != 1 || entries < 1 || entries > MAX_ENTRIES) begin
            $display("harness: bad entry count in %s", path);
            $finish;
        end
        for (int k = 0; k < entries; k++) begin
            status = $fscanf(file, "%d %d %d %f %f\n", entry_select[k], entry_code[k], entry_half[k],
                             entry_a[k], entry_b[k]);
            if (status != 5) begin
                $display("harness: bad entry line %0d in %s", k + 1, path);
                $finish;
            end
        end
        $fclose(file);
    endtask

    // 0 rail, 1 cal_lo, 2 cal_hi, 3 both calibration levels
    function automatic int selected();
        case ({sel_rail, sel_lo, sel_hi})
            3'b100:  return 0;
            3'b010:  return 1;
            3'b001:  return 2;
            3'b011:  return 3;
            default: return -1;
        endcase
    endfunction

    // Each ring restarts at the counters' enable. A's edges fall at
    // (k - phase_a) / f_a after it, so a window of T counts floor(f_a T +
    // phase_a) of them. B's phase is taken at A's second edge, which opens B's
    // window while calibrating, so B counts floor(f_b count_a / f_a + phase_b)
    // edges, as the Python search counts them.
    real frequency_a_hz, frequency_b_hz;
    real opening, first_b;
    int  generation = 0;

    task automatic ring_a(input int run, input real first, input real period);
        real edge_time;
        edge_time = first;
        forever begin
            #(edge_time - $realtime);
            if (run != generation)
                break;
            vco_a = 1'b1;
            #(edge_time + 0.5 * period - $realtime);
            if (run != generation)
                break;
            vco_a = 1'b0;
            edge_time = edge_time + period;
        end
    endtask

    task automatic ring_b(input int run, input real first, input real period);
        real edge_time;
        edge_time = first;
        forever begin
            #(edge_time - $realtime);
            if (run != generation)
                break;
            vco_b = 1'b1;
            #(edge_time + 0.5 * period - $realtime);
            if (run != generation)
                break;
            vco_b = 1'b0;
            edge_time = edge_time + period;
        end
    endtask

    int conversion = 0;
    int found;
    int used_select, used_code, used_half;

    always @(posedge dut.enable) begin
        found = -1;
        for (int k = 0; k < entries; k++)
            if (entry_select[k] == selected() && entry_code[k] == trim && entry_half[k] == trim_half)
                found = k;
        if (found < 0) begin
            $display("missing select %0d code %0d half %0d", selected(), trim, trim_half);
            $finish;
        end
        used_select = selected();
        used_code = trim;
        used_half = trim_half;
        frequency_a_hz = entry_a[found];
        frequency_b_hz = entry_b[found];
        generation++;
        vco_a = 1'b0;
        vco_b = 1'b0;
        opening = $realtime + (2.0 - phase_a[conversion]) * 1e9 / frequency_a_hz;
        first_b = opening + (1.0 - phase_b[conversion]) * 1e9 / frequency_b_hz;
        while (first_b - 1e9 / frequency_b_hz > $realtime)
            first_b = first_b - 1e9 / frequency_b_hz;
        fork
            ring_a(generation, $realtime + (1.0 - phase_a[conversion]) * 1e9 / frequency_a_hz, 1e9 / frequency_a_hz);
            ring_b(generation, first_b, 1e9 / frequency_b_hz);
        join_none
    end

    string path;

    initial begin
        if (!$value$plusargs("table=%s", path)) begin
            $display("harness: no +table");
            $finish;
        end
        if ($test$plusargs("fast"))
            test_fast = 1'b1;
        read_table(path);

        // a falling reset, because a flop's reset is an edge
        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;
        repeat (2) @(posedge clk);

        for (conversion = 0; conversion < conversions; conversion++) begin
            #1 start = 1'b1;
            @(posedge clk);
            #1 start = 1'b0;
            @(posedge done);
            #1;
            $display("conversion %0d select %0d count_a %0d count_b %0d trim %0d half %0d",
                     conversion + 1, used_select, count_a, count_b, used_code, used_half);
            repeat (2) @(posedge clk);
        end

        $display("result trim %0d half %0d cal_done %0d lo_a %0d lo_b %0d hi_a %0d hi_b %0d",
                 trim, trim_half, cal_done, lo_a, lo_b, hi_a, hi_b);
        $finish;
    end

endmodule

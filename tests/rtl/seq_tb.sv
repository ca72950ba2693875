`timescale 1ns / 1fs

module seq_tb;

    localparam int RELATION_B_FASTER = 0;
    localparam int RELATION_A_FASTER = 1;
    localparam int RELATION_TIE      = 2;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        test_fast = 1'b0;
    logic        start = 1'b0;
    logic        vco_a = 1'b0;
    logic        vco_b_free = 1'b0;
    logic        vco_b;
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

    int seed = 20251222;
    int checks = 0;
    int failures = 0;
    string scenario = "";

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s", scenario, what);
        end
    endtask

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // 100 MHz clock
    always #5 clk = ~clk;

    // Channel model. Both channels run at f_a; B moves by one trim step per
    // code and starts offset_steps slow, so it matches A at code 16 + offset.
    real f_a_mhz = 250.0;
    real step_mhz = 0.625;
    real offset_steps = 0.0;
    bit  scripted = 1'b0;
    int  relation = RELATION_TIE;
    real rephase_a = 0.0;
    real rephase_b = 0.0;
    bit  monitoring = 1'b0;

    function automatic real f_b_mhz();
        if (!scripted)
            return f_a_mhz + step_mhz * (real'(trim) + (trim_half ? 0.5 : 0.0) - 16.0 - offset_steps);
        else if (relation == RELATION_B_FASTER)
            return f_a_mhz * 1.05;
        else
            return f_a_mhz * 0.95;
    endfunction

    // Free-running oscillators. A random pause before each conversion gives
    // each channel a new phase. A tie in a scripted run is exact because B
    // then copies A's edges.
    initial forever begin
        if (rephase_a > 0.0) begin
            #(rephase_a);
            rephase_a = 0.0;
        end
        #(500.0 / f_a_mhz) vco_a = ~vco_a;
    end

    initial forever begin
        if (rephase_b > 0.0) begin
            #(rephase_b);
            rephase_b = 0.0;
        end
        #(500.0 / f_b_mhz()) vco_b_free = ~vco_b_free;
    end

    assign vco_b = (scripted && relation == RELATION_TIE) ? vco_a : vco_b_free;

    // window length, from the counters' enable
    int enabled_cycles = 0;
    always @(posedge clk)
        if (dut.enable)
            enabled_cycles++;

    // Outputs that steer the analog side may change only with done, and the
    // mux select must be one path, or both calibration levels during the search.
    logic [8:0] steering_last;
    always @(posedge clk) begin
        #1;
        if (rst_n && monitoring) begin
            if ({sel_rail, sel_lo, sel_hi, trim, trim_half} != steering_last)
                check(done, $sformatf("steering outputs changed at %0t without done", $realtime));
            check({sel_rail, sel_lo, sel_hi} == 3'b100 || {sel_rail, sel_lo, sel_hi} == 3'b010 ||
                  {sel_rail, sel_lo, sel_hi} == 3'b001 || {sel_rail, sel_lo, sel_hi} == 3'b011,
                  "mux select neither one path nor both levels");
        end
        steering_last = {sel_rail, sel_lo, sel_hi, trim, trim_half};
    end

    // reference search, written from the rules
    logic [4:0]  ref_trim;
    logic        ref_half;
    logic [2:0]  ref_select;
    logic        ref_cal_done;
    logic        ref_balanced;
    int          ref_conversion;
    logic [11:0] ref_lo_a, ref_lo_b, ref_hi_a, ref_hi_b;

    task automatic reference_reset();
        ref_trim = 5'b10000;
        ref_half = 1'b0;
        ref_select = 3'b011;
        ref_cal_done = 1'b0;
        ref_balanced = 1'b0;
        ref_conversion = 0;
        ref_lo_a = 0;
        ref_lo_b = 0;
        ref_hi_a = 0;
        ref_hi_b = 0;
    endtask

    task automatic reference_step(input int a, input int b);
        int position;
        ref_conversion++;
        if (ref_conversion <= 5) begin
            position = 5 - ref_conversion;
            if (ref_balanced) begin
                if (test_fast && b > a && ref_trim > 0)
                    ref_trim = ref_trim - 1;
                else if (test_fast && b < a && ref_trim < 31)
                    ref_trim = ref_trim + 1;
            end else if (b == a)
                ref_balanced = 1'b1;
            else begin
                ref_trim[position] = b < a;
                if (position > 0)
                    ref_trim[position - 1] = 1'b1;
            end
            if (position == 0) begin
                ref_half = !ref_balanced;
                ref_select = 3'b010;
            end
        end else if (ref_conversion == 6) begin
            ref_lo_a = a;
            ref_lo_b = b;
            ref_select = 3'b001;
        end else if (ref_conversion == 7) begin
            ref_hi_a = a;
            ref_hi_b = b;
            ref_select = 3'b100;
            ref_cal_done = 1'b1;
        end
    endtask

    task automatic do_reset();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;
        reference_reset();
        repeat (2) @(posedge clk);
        monitoring = 1'b1;
        check(trim == 5'b10000 && trim_half == 1'b0, "trim after reset");
        check({sel_rail, sel_lo, sel_hi} == 3'b011 && !cal_done, "mux after reset");
    endtask

    // one conversion from a start pulse, checked against the reference
    task automatic convert(input int expected_window);
        int a, b;
        real expected_a, expected_b;
        rephase_a = (random_below(1000) + 1) * 0.001 * 1000.0 / f_a_mhz;
        rephase_b = (random_below(1000) + 1) * 0.001 * 1000.0 / f_a_mhz;
        repeat (4 + random_below(9)) @(posedge clk);
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        enabled_cycles = 0;
        expected_b = f_b_mhz() * expected_window * 0.01;
        @(posedge done);
        #1;
        a = count_a;
        b = count_b;
        expected_a = f_a_mhz * expected_window * 0.01;

        // while calibrating, B is counted over A's whole periods
        if (!ref_cal_done)
            expected_b = expected_b * a / expected_a;
        check(enabled_cycles == expected_window,
              $sformatf("window of %0d cycles, expected %0d", enabled_cycles, expected_window));
        check(a >= expected_a - 1.0 && a <= expected_a + 1.0,
              $sformatf("count_a %0d, expected %.2f", a, expected_a));
        if (!(scripted && relation == RELATION_TIE))
            check(b >= expected_b - 1.0 && b <= expected_b + 1.0,
                  $sformatf("count_b %0d, expected %.2f", b, expected_b));
        reference_step(a, b);
        check(trim == ref_trim, $sformatf("conversion %0d: trim %b, expected %b", ref_conversion, trim, ref_trim));
        check(trim_half == ref_half, $sformatf("conversion %0d: trim_half %b, expected %b", ref_conversion, trim_half, ref_half));
        check({sel_rail, sel_lo, sel_hi} == ref_select,
              $sformatf("conversion %0d: select %b, expected %b", ref_conversion, {sel_rail, sel_lo, sel_hi}, ref_select));
        check(cal_done == ref_cal_done, $sformatf("conversion %0d: cal_done %b", ref_conversion, cal_done));
        check(lo_a == ref_lo_a && lo_b == ref_lo_b && hi_a == ref_hi_a && hi_b == ref_hi_b,
              $sformatf("conversion %0d: records", ref_conversion));
        @(posedge clk);
        #1 check(!done, "done longer than one cycle");
    endtask

    // calibration, then two conversions on the rail
    task automatic calibrate(input bit fast);
        int startup_window;
        startup_window = fast ? 20 : 400;
        test_fast = fast;
        do_reset();
        for (int k = 1; k <= 7; k++) begin
            check(trim_half == (k >= 6 && !ref_balanced), $sformatf("trim_half %b before conversion %0d", trim_half, k));
            convert(startup_window);
        end
        check(cal_done, "cal_done after seven conversions");
        convert(100);
        convert(100);
        check(trim == ref_trim && trim_half == ref_half && sel_rail, "code and mux held after calibration");
    endtask

    // residual in trim steps at the end of calibration
    function automatic real residual_steps();
        return real'(trim) + (trim_half ? 0.5 : 0.0) - 16.0 - offset_steps;
    endfunction

    task automatic model_case(input real offset, input bit fast, input real step, input real bound);
        real residual;
        scripted = 1'b0;
        offset_steps = offset;
        step_mhz = step;
        scenario = $sformatf("offset %+.2f step, %s, %.3f MHz a step", offset, fast ? "200 ns" : "4 us", step);
        calibrate(fast);
        residual = residual_steps();
        $display("%s: code %b, half %b, residual %+.3f step, records %0d %0d %0d %0d",
                 scenario, trim, trim_half, residual, lo_a, lo_b, hi_a, hi_b);
        if (bound > 0.0)
            check(residual >= -bound && residual <= bound,
                  $sformatf("residual %+.3f step, bound %.3f", residual, bound));
    endtask

    task automatic exact_case(input real offset, input int expected_code, input real expected_residual);
        model_case(offset, 1'b0, 5.0, 0.55);
        check(trim == expected_code, $sformatf("code %0d, expected %0d", trim, expected_code));
        check(residual_steps() > expected_residual - 0.01 && residual_steps() < expected_residual + 0.01,
              $sformatf("residual %+.3f step, expected %+.3f", residual_steps(), expected_residual));
    endtask

    // relations: b for B faster, a for A faster, = for a tie
    task automatic scripted_case(input string relations, input bit fast, input logic [4:0] expected_code,
                                 input bit expected_half);
        int window;
        window = fast ? 20 : 400;
        scripted = 1'b1;
        scenario = {"relations ", relations, fast ? ", 200 ns" : ", 4 us"};
        test_fast = fast;
        do_reset();
        for (int k = 0; k < 5; k++) begin
            case (relations[k])
                "b": relation = RELATION_B_FASTER;
                "a": relation = RELATION_A_FASTER;
                default: relation = RELATION_TIE;
            endcase
            convert(window);
        end
        check(trim == expected_code, $sformatf("code %b, expected %b", trim, expected_code));
        check(trim_half == expected_half, $sformatf("half %b, expected %b", trim_half, expected_half));
        relation = RELATION_TIE;
        convert(window);
        convert(window);
        check(cal_done && lo_a == lo_b && hi_a == hi_b, "tied records");
        scripted = 1'b0;
    endtask

    real offsets_fast [10] = '{0.1, 0.9, -0.9, 3.0, -5.0, 0.0, 7.7, -7.7, 12.4, -12.4};

    initial begin

        // Exact rounding with a coarse step (20 counts at 4 us), so that the
        // count quantisation cannot move a decision.
        exact_case(0.1, 16, 0.4);
        exact_case(0.9, 16, -0.4);
        exact_case(-0.9, 15, 0.4);
        exact_case(-0.1, 15, -0.4);
        exact_case(7.3, 23, 0.2);
        exact_case(-12.6, 3, 0.1);

        // Nominal step of 2.5 counts at 4 us: within half a step plus one count.
        model_case(0.1, 1'b0, 0.625, 0.9);
        model_case(0.9, 1'b0, 0.625, 0.9);
        model_case(-0.9, 1'b0, 0.625, 0.9);
        model_case(2.4, 1'b0, 0.625, 0.9);
        model_case(-3.7, 1'b0, 0.625, 0.9);
        model_case(6.3, 1'b0, 0.625, 0.9);
        model_case(-11.7, 1'b0, 0.625, 0.9);
        model_case(15.2, 1'b0, 0.625, 0.9);
        model_case(-15.6, 1'b0, 0.625, 0.9);

        // offsets beyond the trim range saturate the code
        model_case(21.0, 1'b0, 0.625, 0.0);
        check(trim == 5'b11111, $sformatf("code %b, expected 11111", trim));
        model_case(-21.0, 1'b0, 0.625, 0.0);
        check(trim == 5'b00000, $sformatf("code %b, expected 00000", trim));

        // highest oscillator frequency fills most of the counter
        f_a_mhz = 450.0;
        model_case(-0.9, 1'b0, 1.125, 0.9);
        f_a_mhz = 250.0;

        // 200 ns windows: a count is five steps of 1 MHz, and a tie leaves B
        // within one count of A, which later conversions narrow
        foreach (offsets_fast[i]) begin
            model_case(offsets_fast[i], 1'b1, 1.0, 5.0);
            check(int'(lo_b) - int'(lo_a) <= 1 && int'(lo_a) - int'(lo_b) <= 1,
                  $sformatf("lo records %0d and %0d", lo_a, lo_b));
            check(int'(hi_b) - int'(hi_a) <= 1 && int'(hi_a) - int'(hi_b) <= 1,
                  $sformatf("hi records %0d and %0d", hi_a, hi_b));
        end

        // at 200 ns the first tie ends the bit search, and each later
        // difference moves the code one step
        scripted_case("=====", 1'b1, 5'b10000, 1'b0);
        scripted_case("=bbbb", 1'b1, 5'b01100, 1'b0);
        scripted_case("b=a==", 1'b1, 5'b01001, 1'b0);
        scripted_case("a=bb=", 1'b1, 5'b10110, 1'b0);
        scripted_case("babab", 1'b1, 5'b01010, 1'b1);

        // at 4 us the first tie ends the search
        scripted_case("=bbbb", 1'b0, 5'b10000, 1'b0);
        scripted_case("a=bbb", 1'b0, 5'b11000, 1'b0);
        scripted_case("baab=", 1'b0, 5'b01101, 1'b0);
        scripted_case("babab", 1'b0, 5'b01010, 1'b1);

        $display("seq_tb: %0d checks, %0d failed", checks, failures);
        $finish;
    end

    // watchdog in simulated time
    initial begin
        #5ms;
        $display("FAIL watchdog: simulation did not finish");
        $display("seq_tb: %0d checks, %0d failed", checks, failures + 1);
        $finish;
    end

endmodule

`timescale 1ns / 100ps

module bosc_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_fast,
    input  logic        start,
    input  logic [11:0] counter_a,
    input  logic [11:0] counter_b,
    output logic        enable,
    output logic        clear,
    output logic [11:0] count_a,
    output logic [11:0] count_b,
    output logic        done,
    output logic        sel_rail,
    output logic        sel_lo,
    output logic        sel_hi,
    output logic [4:0]  trim,
    output logic        trim_half,
    output logic        cal_done,
    output logic [11:0] lo_a,
    output logic [11:0] lo_b,
    output logic [11:0] hi_a,
    output logic [11:0] hi_b
);

    localparam logic [8:0] WINDOW_FAST    = 9'd20;
    localparam logic [8:0] WINDOW_STARTUP = 9'd400;
    localparam logic [8:0] WINDOW_RUN     = 9'd100;
    localparam logic [8:0] SETTLE_CYCLES  = 9'd4;

    typedef enum logic [1:0] {IDLE, ARM, COUNT, SETTLE} state_t;

    state_t     state;
    logic [8:0] timer;
    logic [8:0] window;
    logic [2:0] conversion;
    logic       balanced;
    logic [2:0] bit_index;
    logic       b_faster;
    logic       b_slower;
    logic       tie;

    always_comb begin
        if (cal_done)
            window = WINDOW_RUN;
        else if (test_fast)
            window = WINDOW_FAST;
        else
            window = WINDOW_STARTUP;
    end

    // search decision on the settled counters
    // While calibrating, B is counted over A's whole periods, so counts that
    // differ give the sign of B less A, and equal counts put the balance
    // within one count of the visited code. The first tie ends the bit search
    // there with trim_half low. A 200 ns count is 4 to 5.5 trim steps, so in
    // test mode each later search conversion whose counts differ then moves
    // the code one step against the difference.
    always_comb begin
        bit_index = 3'd4 - conversion;
        b_faster  = counter_b > counter_a;
        b_slower  = counter_b < counter_a;
        tie       = counter_b == counter_a;
    end

    // conversion timing
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= IDLE;
            timer  <= 9'd0;
            enable <= 1'b0;
            clear  <= 1'b1;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state <= ARM;
                        clear <= 1'b0;
                    end
                end

                // One cycle with clear low and enable low, so the counter
                // leaves reset before the first counted edge.
                ARM: begin
                    state  <= COUNT;
                    enable <= 1'b1;
                    timer  <= window - 9'd1;
                end

                COUNT: begin
                    if (timer == 9'd0) begin
                        state  <= SETTLE;
                        enable <= 1'b0;
                        timer  <= SETTLE_CYCLES - 9'd1;
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end

                SETTLE: begin
                    if (timer == 9'd0) begin
                        state <= IDLE;
                        clear <= 1'b1;
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // results, calibration and records
    // The search runs with cal_lo and cal_hi selected together, so each mux
    // settles between the two and the channels balance in the middle of the rail.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_a    <= 12'd0;
            count_b    <= 12'd0;
            done       <= 1'b0;
            sel_rail   <= 1'b0;
            sel_lo     <= 1'b1;
            sel_hi     <= 1'b1;
            trim       <= 5'b10000;
            trim_half  <= 1'b0;
            cal_done   <= 1'b0;
            conversion <= 3'd0;
            balanced   <= 1'b0;
            lo_a       <= 12'd0;
            lo_b       <= 12'd0;
            hi_a       <= 12'd0;
            hi_b       <= 12'd0;
        end else begin
            done <= 1'b0;

            if (state == SETTLE && timer == 9'd0) begin
                count_a <= counter_a;
                count_b <= counter_b;
                done    <= 1'b1;

                if (!cal_done) begin
                    conversion <= conversion + 3'd1;

                    if (conversion <= 3'd4) begin
                        if (balanced) begin
                            if (test_fast && b_faster && trim != 5'd0)
                                trim <= trim - 5'd1;
                            else if (test_fast && b_slower && trim != 5'd31)
                                trim <= trim + 5'd1;
                        end else if (tie)
                            balanced <= 1'b1;
                        else begin
                            trim[bit_index] <= ~b_faster;
                            if (bit_index != 3'd0)
                                trim[bit_index - 3'd1] <= 1'b1;
                        end
                        if (bit_index == 3'd0) begin
                            trim_half <= ~(balanced | tie);
                            sel_hi    <= 1'b0;
                        end
                    end else if (conversion == 3'd5) begin
                        lo_a   <= counter_a;
                        lo_b   <= counter_b;
                        sel_lo <= 1'b0;
                        sel_hi <= 1'b1;
                    end else begin
                        hi_a     <= counter_a;
                        hi_b     <= counter_b;
                        sel_hi   <= 1'b0;
                        sel_rail <= 1'b1;
                        cal_done <= 1'b1;
                    end
                end
            end
        end
    end

endmodule

// -----------------------------------------------------------------------------
// trimctl_search.sv    switched search engine of the trim controller
// -----------------------------------------------------------------------------

module trimctl_search #(
    parameter int WAIT_CYCLES = 200000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_mode,
    input  logic        start,
    input  logic [15:0] mq,

    input  logic        sys_clk,
    input  logic        sys_we,
    input  logic        sys_sleep,
    input  logic [3:0]  sys_a,
    input  logic [15:0] sys_d,

    output logic        pin_clk,
    output logic        pin_we,
    output logic        pin_sleep,
    output logic [3:0]  pin_a,
    output logic [15:0] pin_d,

    output logic        load,
    output logic [2:0]  load_code,
    output logic        busy,
    output logic        done,
    output logic        clip,
    output logic        zero_keeps,
    output logic        seven_loses,
    output logic [3:0]  lowest
);

    localparam int COUNT_WIDTH = $clog2(WAIT_CYCLES + 1);

    // Guard codes, one entry for each lowest keeping code
    function automatic logic [1:0] guard(input logic [2:0] keeping);
        case (keeping)
            3'd0:    guard = 2'd2;
            3'd1:    guard = 2'd2;
            3'd2:    guard = 2'd2;
            3'd3:    guard = 2'd2;
            3'd4:    guard = 2'd2;
            3'd5:    guard = 2'd2;
            3'd6:    guard = 2'd1;
            default: guard = 2'd1;
        endcase
    endfunction

    typedef enum logic [3:0] {
        IDLE,
        TRIM,
        WRITE,
        SLEEP,
        WAIT,
        READ,
        CHECK,
        DECIDE,
        RELEASE
    } state_t;

    state_t                 state;
    logic [2:0]             code;
    logic                   inverse;
    logic [3:0]             word;
    logic                   macro_clk;
    logic                   macro_we;
    logic                   macro_sleep;
    logic                   lost;
    logic [COUNT_WIDTH-1:0] count;

    logic [15:0] pattern;
    logic [3:0]  target;
    logic        abort;

    // Checkerboard word, bit j of word a set where a + j is odd
    assign pattern = (word[0] ^ inverse) ? 16'h5555 : 16'haaaa;

    assign target = {1'b0, lowest[2:0]} + {2'b00, guard(lowest[2:0])};

    // Test mode falling ends the search, but only between macro cycles and
    // after a pending trim load, so that the pins change hands with the macro
    // clock low and the trim never moves under a sleeping macro.
    assign abort = busy && !test_mode && !macro_clk && !load;

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            code        <= 3'd7;
            inverse     <= 1'b0;
            word        <= 4'd0;
            macro_clk   <= 1'b0;
            macro_we    <= 1'b0;
            macro_sleep <= 1'b0;
            lost        <= 1'b0;
            count       <= '0;
            load        <= 1'b0;
            load_code   <= 3'd7;
            busy        <= 1'b0;
            done        <= 1'b0;
            clip        <= 1'b0;
            zero_keeps  <= 1'b0;
            seven_loses <= 1'b0;
            lowest      <= 4'd0;
        end else if (abort) begin
            state       <= IDLE;
            macro_sleep <= 1'b0;
            busy        <= 1'b0;
        end else begin
            load <= 1'b0;

            case (state)
                IDLE: begin
                    if (start && test_mode) begin
                        busy        <= 1'b1;
                        done        <= 1'b0;
                        clip        <= 1'b0;
                        zero_keeps  <= 1'b0;
                        seven_loses <= 1'b0;
                        lowest      <= 4'd8;
                        code        <= 3'd7;
                        state       <= TRIM;
                    end
                end

                // Code under test into the trim register, macro awake
                TRIM: begin
                    load      <= 1'b1;
                    load_code <= code;
                    inverse   <= 1'b0;
                    lost      <= 1'b0;
                    word      <= 4'd0;
                    macro_we  <= 1'b1;
                    state     <= WRITE;
                end

                WRITE: begin
                    macro_clk <= !macro_clk;
                    if (macro_clk) begin
                        word <= word + 4'd1;
                        if (word == 4'd15)
                            state <= SLEEP;
                    end
                end

                SLEEP: begin
                    macro_sleep <= 1'b1;
                    count       <= '0;
                    state       <= WAIT;
                end

                WAIT: begin
                    if (count == COUNT_WIDTH'(WAIT_CYCLES - 1)) begin
                        macro_sleep <= 1'b0;
                        macro_we    <= 1'b0;
                        word        <= 4'd0;
                        state       <= READ;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // Read data is sampled one trim clock after the macro's edge
                READ: begin
                    macro_clk <= !macro_clk;
                    if (macro_clk) begin
                        lost <= lost | (mq != pattern);
                        word <= word + 4'd1;
                        if (word == 4'd15)
                            state <= CHECK;
                    end
                end

                CHECK: begin
                    if (lost) begin
                        state <= DECIDE;
                    end else if (!inverse) begin
                        inverse  <= 1'b1;
                        macro_we <= 1'b1;
                        state    <= WRITE;
                    end else begin
                        lowest <= {1'b0, code};
                        if (code == 3'd0) begin
                            state <= DECIDE;
                        end else begin
                            code  <= code - 3'd1;
                            state <= TRIM;
                        end
                    end
                end

                DECIDE: begin
                    load  <= 1'b1;
                    state <= RELEASE;
                    if (lowest[3]) begin
                        load_code   <= 3'd7;
                        seven_loses <= 1'b1;
                    end else begin
                        load_code  <= target[3] ? 3'd7 : target[2:0];
                        clip       <= target[3];
                        zero_keeps <= (lowest == 4'd0);
                    end
                end

                // The pins go back one cycle after the result reaches the
                // trim register, so that the load lands with the macro awake
                RELEASE: begin
                    if (!load) begin
                        done  <= 1'b1;
                        busy  <= 1'b0;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Macro pins
    // -------------------------------------------------------------------------

    assign pin_clk   = busy ? macro_clk   : sys_clk;
    assign pin_we    = busy ? macro_we    : sys_we;
    assign pin_sleep = busy ? macro_sleep : sys_sleep;
    assign pin_a     = busy ? word        : sys_a;
    assign pin_d     = busy ? pattern     : sys_d;

endmodule

// -----------------------------------------------------------------------------
// tb_reset.sv          unknown outputs of trimctl after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_reset;

    localparam int WIDTH = 35;

    logic        clk;
    logic        por_n;
    logic        pwr_on;
    logic        rst_n;
    logic        test_mode;
    logic        start;
    logic        nvm_load;
    logic [2:0]  nvm_code;
    logic        sys_clk;
    logic        sys_we;
    logic        sys_sleep;
    logic [3:0]  sys_a;
    logic [15:0] sys_d;
    logic [15:0] mq;

    wire         m_clk;
    wire         m_we;
    wire         m_sleep;
    wire  [3:0]  m_a;
    wire  [15:0] m_d;
    wire  [2:0]  trim;
    wire         busy;
    wire         done;
    wire         clip;
    wire         zero_keeps;
    wire         seven_loses;
    wire  [3:0]  lowest;

    wire  [WIDTH-1:0] outputs = {m_clk, m_we, m_sleep, m_a, m_d, trim, busy, done, clip,
                                 zero_keeps, seven_loses, lowest};
    logic [WIDTH-1:0] unknown;
    int               count;

    trimctl dut (
        .clk         (clk),
        .por_n       (por_n),
        .pwr_on      (pwr_on),
        .rst_n       (rst_n),
        .test_mode   (test_mode),
        .start       (start),
        .nvm_load    (nvm_load),
        .nvm_code    (nvm_code),
        .sys_clk     (sys_clk),
        .sys_we      (sys_we),
        .sys_sleep   (sys_sleep),
        .sys_a       (sys_a),
        .sys_d       (sys_d),
        .mq          (mq),
        .m_clk       (m_clk),
        .m_we        (m_we),
        .m_sleep     (m_sleep),
        .m_a         (m_a),
        .m_d         (m_d),
        .trim        (trim),
        .busy        (busy),
        .done        (done),
        .clip        (clip),
        .zero_keeps  (zero_keeps),
        .seven_loses (seven_loses),
        .lowest      (lowest)
    );

    always #50 clk = !clk;

    // Bits that are X or Z at any sample
    task automatic sample(input string when);
        #1;
        for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                if (!unknown[bit_index])
                    $display("tb_reset: output bit %0d unknown %s", bit_index, when);
                unknown[bit_index] = 1'b1;
            end
        end
    endtask

    initial begin
        unknown   = '0;
        clk       = 1'b0;
        por_n     = 1'b0;
        rst_n     = 1'b0;
        pwr_on    = 1'b1;
        test_mode = 1'b0;
        start     = 1'b0;
        nvm_load  = 1'b0;
        nvm_code  = 3'd0;
        sys_clk   = 1'b0;
        sys_we    = 1'b0;
        sys_sleep = 1'b0;
        sys_a     = 4'd0;
        sys_d     = 16'h0000;
        mq        = 16'h0000;

        repeat (3) @(negedge clk);
        sample("in reset");
        por_n = 1'b1;
        rst_n = 1'b1;
        sample("at release");
        repeat (10) @(negedge clk);
        sample("ten cycles after release");

        count = 0;
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            count += unknown[bit_index];
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule

// -----------------------------------------------------------------------------
// trim_run.sv          one trim search against one retention table
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_run;

    // The wait is trimctl's parameter, so a shorter one is compiled in
    // (iverilog -Ptrim_run.WAIT=N). The model's settling time is scaled with
    // it, and +wait=N, when given, must name the compiled value.
    parameter int WAIT = 200000;

    localparam int      FULL_WAIT = 200000;
    localparam realtime PERIOD    = 100.0;

    logic        clk;
    logic        por_n;
    logic        rst_n;
    logic        test_mode;
    logic        start;
    wire  [15:0] mq;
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

    string path;
    int    wait_cycles;
    bit    finished;

    trimctl #(
        .WAIT_CYCLES (WAIT)
    ) dut (
        .clk         (clk),
        .por_n       (por_n),
        .pwr_on      (1'b1),
        .rst_n       (rst_n),
        .test_mode   (test_mode),
        .start       (start),
        .nvm_load    (1'b0),
        .nvm_code    (3'd0),
        .sys_clk     (1'b0),
        .sys_we      (1'b0),
        .sys_sleep   (1'b0),
        .sys_a       (4'd0),
        .sys_d       (16'h0000),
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

    // The model reads +table=PATH itself
    macro_model macro (
        .clk   (m_clk),
        .a     (m_a),
        .d     (m_d),
        .we    (m_we),
        .sleep (m_sleep),
        .trim  (trim),
        .q     (mq)
    );

    always #(PERIOD / 2) clk = !clk;

    initial begin
        clk       = 1'b0;
        por_n     = 1'b0;
        rst_n     = 1'b0;
        test_mode = 1'b0;
        start     = 1'b0;
        macro.settle_scale = real'(WAIT) / FULL_WAIT;

        if (!$value$plusargs("table=%s", path))
            $fatal(1, "trim_run: error: no +table=PATH");
        if ($value$plusargs("wait=%d", wait_cycles) && wait_cycles != WAIT)
            $fatal(1, "trim_run: error: +wait=%0d, but the top was compiled with WAIT=%0d",
                   wait_cycles, WAIT);

        // Search
        repeat (3) @(negedge clk);
        if (!macro.loaded)
            $fatal(1, "trim_run: error: table %s not read", path);
        por_n = 1'b1;
        rst_n = 1'b1;
        @(negedge clk);
        test_mode = 1'b1;
        start     = 1'b1;
        @(negedge clk);
        start = 1'b0;
        fork : watch
            begin
                wait (done === 1'b1);
                finished = 1;
            end
            #(PERIOD * (16 * (WAIT + 100) + 100));
        join_any
        disable watch;
        @(negedge clk);
        test_mode = 1'b0;
        repeat (2) @(negedge clk);

        if (!finished)
            $fatal(1, "trim_run: error: no done within the longest search");
        if (macro.errors != 0)
            $fatal(1, "trim_run: error: %0d protocol faults of the macro model", macro.errors);
        $display("ctl_code = %0d", trim);
        $display("ctl_lowest = %0d", lowest);
        $display("ctl_clip = %0d", clip);
        $display("ctl_zero_keeps = %0d", zero_keeps);
        $display("ctl_seven_loses = %0d", seven_loses);
        $finish;
    end

endmodule

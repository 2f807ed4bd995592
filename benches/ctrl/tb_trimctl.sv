// -----------------------------------------------------------------------------
// tb_trimctl.sv        self-checking testbench of the trim controller
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Rig: one controller, its macro model and the tester's pins
// -----------------------------------------------------------------------------

module trimctl_rig #(
    parameter int WAIT_CYCLES = 200000
);

    localparam realtime PERIOD = 100.0;

    logic        clk;
    logic        clock_on;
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

    int failures;
    bit watching;

    trimctl #(
        .WAIT_CYCLES (WAIT_CYCLES)
    ) dut (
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

    macro_model macro (
        .clk   (m_clk),
        .a     (m_a),
        .d     (m_d),
        .we    (m_we),
        .sleep (m_sleep),
        .trim  (trim),
        .q     (mq)
    );

    // Every rig starts in reset with its clock stopped
    initial begin
        clk       = 1'b0;
        clock_on  = 1'b0;
        failures  = 0;
        watching  = 0;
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
    end

    // The tester's clock runs only while the rig is in use, and stops low
    always begin
        wait (clock_on);
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    // No unknown ever reaches the macro or the flags
    always @(m_clk or m_we or m_sleep or m_a or m_d or trim or busy or done or clip
             or zero_keeps or seven_loses or lowest) begin
        if (watching && unknown({m_clk, m_we, m_sleep, m_a, m_d, trim, busy, done, clip,
                                    zero_keeps, seven_loses, lowest}))
            fail($sformatf("unknown on the pins or flags: clk %b we %b sleep %b a %b d %h trim %b %b",
                           m_clk, m_we, m_sleep, m_a, m_d, trim,
                           {busy, done, clip, zero_keeps, seven_loses, lowest}));
    end

    // $isunknown of Icarus 13 misreads some concatenations, so a reduction is used
    function automatic bit unknown(input logic [63:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic void fail(input string what);
        failures++;
        $display("tb_trimctl: FAIL %m: %s at %0.1f ns", what, $realtime);
    endfunction

    function automatic void check(input bit good, input string what);
        if (!good)
            fail(what);
    endfunction

    // -------------------------------------------------------------------------
    // Reference: madkeep.trim.decide on a table
    // -------------------------------------------------------------------------

    int     table_checkerboard [0:7];
    int     table_inverse [0:7];
    longint table_settle_ns;

    function automatic bit read_table(input string path);
        int     file;
        int     code;
        int     checkerboard;
        int     inverse;
        int     rows;
        bit     have_settle;
        longint settle;
        string  line;
        string  word;
        rows        = 0;
        have_settle = 0;
        file        = $fopen(path, "r");
        if (file == 0)
            return 0;
        while ($fgets(line, file) != 0) begin
            if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#")
                continue;
            if (!have_settle) begin
                if (word != "settle_ns" || $sscanf(line, "settle_ns %d", settle) != 1) begin
                    $fclose(file);
                    return 0;
                end
                table_settle_ns = settle;
                have_settle     = 1;
            end else if ($sscanf(line, "%d %d %d", code, checkerboard, inverse) == 3
                         && code == rows) begin
                table_checkerboard[code] = checkerboard;
                table_inverse[code]      = inverse;
                rows++;
            end else begin
                $fclose(file);
                return 0;
            end
        end
        $fclose(file);
        return have_settle && rows == 8;
    endfunction

    int expect_code;
    int expect_lowest;
    bit expect_clip;
    bit expect_zero_keeps;
    bit expect_seven_loses;
    int expect_sleeps;

    // A macro woken before VVSS settles keeps every bit
    function automatic void reference(input bit settled);
        int guard_codes [0:7];
        bit keeps [0:7];
        int target;
        guard_codes = '{2, 2, 2, 2, 2, 2, 1, 1};
        for (int code = 0; code < 8; code++)
            keeps[code] = !settled || (table_checkerboard[code] == 0 && table_inverse[code] == 0);

        // lowest_keeping
        expect_lowest = 8;
        for (int code = 7; code >= 0; code--) begin
            if (!keeps[code])
                break;
            expect_lowest = code;
        end

        // guarded
        if (expect_lowest > 7) begin
            expect_code = 7;
            expect_clip = 0;
        end else begin
            target      = expect_lowest + guard_codes[expect_lowest];
            expect_code = target > 7 ? 7 : target;
            expect_clip = target > 7;
        end
        expect_zero_keeps  = keeps[0] && expect_lowest == 0;
        expect_seven_loses = !keeps[7];

        // Sleeps: the inverse is skipped at a code whose checkerboard loses
        expect_sleeps = 0;
        for (int code = 7; code >= 0; code--) begin
            expect_sleeps++;
            if (settled && table_checkerboard[code] != 0)
                break;
            expect_sleeps++;
            if (!keeps[code])
                break;
        end
    endfunction

    // -------------------------------------------------------------------------
    // Tester
    // -------------------------------------------------------------------------

    task automatic power_on_reset();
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
        clock_on  = 1'b1;
        repeat (3) @(negedge clk);
        watching = 1;
        check(trim === 3'd7, $sformatf("trim %b in power-on reset, expected 7", trim));
        por_n = 1'b1;
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
    endtask

    task automatic idle();
        clock_on = 1'b0;
        wait (clk === 1'b0);
    endtask

    task automatic resume();
        clock_on = 1'b1;
        @(negedge clk);
    endtask

    // Wait for done within the longest search: eight codes, two sleeps each
    task automatic wait_done(output bit finished);
        finished = 0;
        fork : watch
            begin
                wait (done === 1'b1);
                finished = 1;
            end
            #(PERIOD * (16 * (WAIT_CYCLES + 100) + 100));
        join_any
        disable watch;
    endtask

    task automatic search(input string path, input string name, input real settle_scale);
        int sleeps;
        bit finished;
        bit settled;
        if (!read_table(path)) begin
            fail($sformatf("%s: the bench cannot read table %s", name, path));
            return;
        end
        macro.load_table(path);
        macro.settle_scale = settle_scale;
        settled = WAIT_CYCLES * PERIOD >= settle_scale * table_settle_ns;
        reference(settled);
        sleeps = macro.sleeps;

        @(negedge clk);
        test_mode = 1'b1;
        start     = 1'b1;
        @(negedge clk);
        start = 1'b0;
        check(busy === 1'b1, $sformatf("%s: busy %b after start", name, busy));
        check(done === 1'b0, $sformatf("%s: done %b after start", name, done));
        wait_done(finished);
        @(negedge clk);
        test_mode = 1'b0;

        check(finished, $sformatf("%s: no done within the longest search", name));
        check(busy === 1'b0, $sformatf("%s: busy %b after done", name, busy));
        check(trim === expect_code[2:0],
              $sformatf("%s: trim %0d, expected %0d", name, trim, expect_code));
        check(lowest === expect_lowest[3:0],
              $sformatf("%s: lowest %0d, expected %0d", name, lowest, expect_lowest));
        check(clip === expect_clip, $sformatf("%s: clip %b, expected %b", name, clip, expect_clip));
        check(zero_keeps === expect_zero_keeps,
              $sformatf("%s: zero_keeps %b, expected %b", name, zero_keeps, expect_zero_keeps));
        check(seven_loses === expect_seven_loses,
              $sformatf("%s: seven_loses %b, expected %b", name, seven_loses, expect_seven_loses));
        check(macro.sleeps - sleeps == expect_sleeps,
              $sformatf("%s: %0d sleeps, expected %0d", name, macro.sleeps - sleeps, expect_sleeps));
        $display("tb_trimctl: %-12s code %0d lowest %0d clip %b zero_keeps %b seven_loses %b, %0d sleeps",
                 name, trim, lowest, clip, zero_keeps, seven_loses, macro.sleeps - sleeps);
    endtask

    // One macro cycle on the system's pins
    task automatic system_cycle(input bit write, input logic [3:0] address, input logic [15:0] data);
        @(negedge clk);
        sys_we = write;
        sys_a  = address;
        sys_d  = data;
        #20 sys_clk = 1'b1;
        #20 sys_clk = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Power
    // -------------------------------------------------------------------------

    // A power-aware simulator would leave the switched domain's outputs
    // unknown while it is down. These forces do the same at the isolation
    // stage's inputs.
    task automatic power_down();
        force dut.aon.pin_clk            = 1'bx;
        force dut.aon.pin_we             = 1'bx;
        force dut.aon.pin_sleep          = 1'bx;
        force dut.aon.pin_a              = 4'bx;
        force dut.aon.pin_d              = 16'bx;
        force dut.aon.search_load        = 1'bx;
        force dut.aon.search_code        = 3'bx;
        force dut.aon.search_busy        = 1'bx;
        force dut.aon.search_done        = 1'bx;
        force dut.aon.search_clip        = 1'bx;
        force dut.aon.search_zero_keeps  = 1'bx;
        force dut.aon.search_seven_loses = 1'bx;
        force dut.aon.search_lowest      = 4'bx;
    endtask

    task automatic power_up();
        release dut.aon.pin_clk;
        release dut.aon.pin_we;
        release dut.aon.pin_sleep;
        release dut.aon.pin_a;
        release dut.aon.pin_d;
        release dut.aon.search_load;
        release dut.aon.search_code;
        release dut.aon.search_busy;
        release dut.aon.search_done;
        release dut.aon.search_clip;
        release dut.aon.search_zero_keeps;
        release dut.aon.search_seven_loses;
        release dut.aon.search_lowest;
    endtask

    function automatic void check_isolated(input string name);
        check(m_clk === 1'b0 && m_we === 1'b0 && m_sleep === 1'b1 && m_a === 4'd0 && m_d === 16'h0000,
              $sformatf("%s: isolated pins clk %b we %b sleep %b a %b d %h", name,
                        m_clk, m_we, m_sleep, m_a, m_d));
        check({busy, done, clip, zero_keeps, seven_loses, lowest} === 9'd0,
              $sformatf("%s: isolated flags %b", name,
                        {busy, done, clip, zero_keeps, seven_loses, lowest}));
    endfunction

    // Power-down with the macro clock low. pwr_on falls and the reset is
    // asserted, the domain stays unknown for 50 cycles, and power returns
    // under reset before the reset is released and pwr_on rises.
    task automatic power_cycle(input string name);
        logic [2:0] kept;
        @(negedge clk);
        kept      = trim;
        sys_sleep = 1'b1;
        pwr_on    = 1'b0;
        power_down();
        #1 check_isolated(name);
        @(negedge clk);
        rst_n = 1'b0;
        for (int cycle = 0; cycle < 50; cycle++) begin
            @(negedge clk);
            sys_clk = cycle % 2;
            sys_we  = 1'b1;
            sys_a   = cycle[3:0];
            sys_d   = 16'hffff;
            #1 check_isolated(name);
            check(trim === kept,
                  $sformatf("%s: trim %0d while powered down, was %0d", name, trim, kept));
        end
        sys_clk = 1'b0;
        sys_we  = 1'b0;
        sys_a   = 4'd0;
        sys_d   = 16'h0000;

        @(negedge clk);
        power_up();
        repeat (2) @(negedge clk);
        check_isolated(name);
        rst_n = 1'b1;
        @(negedge clk);
        pwr_on = 1'b1;
        #1;
        check(trim === kept, $sformatf("%s: trim %0d after power-up, was %0d", name, trim, kept));
        check({busy, done, clip, zero_keeps, seven_loses} === 5'd0,
              $sformatf("%s: flags %b after power-up", name,
                        {busy, done, clip, zero_keeps, seven_loses}));
        check(m_sleep === 1'b1 && m_clk === 1'b0,
              $sformatf("%s: macro sleep %b clk %b after power-up", name, m_sleep, m_clk));
        @(negedge clk);
        sys_sleep = 1'b0;
        repeat (2) @(negedge clk);
    endtask

endmodule

// -----------------------------------------------------------------------------
// Bench
// -----------------------------------------------------------------------------

module tb_trimctl;

    localparam int     FULL_WAIT   = 200000;
    localparam int     FACTOR      = 1000;
    localparam real    SHORT       = 1.0 / FACTOR;
    localparam int     CASES       = 19;
    localparam longint WATCHDOG_NS = 400_000_000;

    // The short rig's wait is divided by FACTOR, and each of its searches
    // scales the model's settling time by SHORT
    trimctl_rig #(.WAIT_CYCLES(FULL_WAIT))          full  ();
    trimctl_rig #(.WAIT_CYCLES(FULL_WAIT / FACTOR)) short ();

    string names [0:CASES-1];
    string shortened [0:8];
    bit    ran   [0:CASES-1];
    string tables;
    int    failures;
    int    missing;
    int    watchdog = 0;

    function automatic void mark(input string name);
        for (int index = 0; index < CASES; index++)
            if (names[index] == name)
                ran[index] = 1;
    endfunction

    function automatic string table_path(input string name);
        return {tables, "/", name, ".txt"};
    endfunction

    initial begin
        names = '{"power_on_value", "nvm_load", "pass_through", "test_mode_low", "test_mode_drop",
                  "tt_full_wait", "ss", "ff", "sf", "fs", "clip", "zero_keeps", "seven_loses",
                  "inverse_only", "gap", "early_wake", "power_down_sleep", "power_down_read",
                  "after_power_down"};
        shortened = '{"ss", "ff", "sf", "fs", "clip", "zero_keeps", "seven_loses", "inverse_only",
                      "gap"};
        for (int index = 0; index < CASES; index++)
            ran[index] = 0;
        if (!$value$plusargs("tables=%s", tables))
            tables = "benches/ctrl/tables";

        // Power-on value and store load
        short.power_on_reset();
        short.check(short.trim === 3'd7, $sformatf("power_on_value: trim %0d", short.trim));
        mark("power_on_value");

        @(negedge short.clk);
        short.nvm_code = 3'd3;
        @(negedge short.clk);
        short.check(short.trim === 3'd7, "nvm_load: trim moved without nvm_load");
        short.nvm_load = 1'b1;
        @(negedge short.clk);
        short.nvm_load = 1'b0;
        short.check(short.trim === 3'd3, $sformatf("nvm_load: trim %0d, expected 3", short.trim));
        short.nvm_code = 3'd5;
        short.nvm_load = 1'b1;
        @(negedge short.clk);
        short.nvm_load = 1'b0;
        short.nvm_code = 3'd0;
        short.check(short.trim === 3'd5, $sformatf("nvm_load: trim %0d, expected 5", short.trim));
        mark("nvm_load");

        // The system's own pins outside a search
        pass_through();
        mark("pass_through");

        // No search without test mode
        begin
            int  writes;
            bit  rose;
            writes = short.macro.writes;
            rose   = 0;
            @(negedge short.clk);
            short.start = 1'b1;
            @(negedge short.clk);
            short.start = 1'b0;
            repeat (100) begin
                @(negedge short.clk);
                rose |= short.busy;
            end
            short.check(!rose, "test_mode_low: busy rose");
            short.check(short.macro.writes == writes, "test_mode_low: the array was written");
            short.check(short.trim === 3'd5, "test_mode_low: trim moved");
            mark("test_mode_low");
        end

        // Test mode falling ends a search and returns the pins
        begin
            bit ended;
            short.macro.load_table(table_path("tt"));
            @(negedge short.clk);
            short.test_mode = 1'b1;
            short.start     = 1'b1;
            @(negedge short.clk);
            short.start = 1'b0;
            repeat (300) @(negedge short.clk);
            short.test_mode = 1'b0;
            ended = 0;
            repeat (4) begin
                @(negedge short.clk);
                ended |= !short.busy;
            end
            short.check(ended && short.busy === 1'b0, "test_mode_drop: busy held");
            short.check(short.done === 1'b0, "test_mode_drop: done raised");
            #1 short.check(short.m_clk === short.sys_clk && short.m_sleep === short.sys_sleep
                           && short.m_a === short.sys_a, "test_mode_drop: pins not returned");
            mark("test_mode_drop");
        end

        // Corner chips, the typical one at the full wait
        short.idle();
        full.power_on_reset();
        full.search(table_path("tt"), "tt_full", 1.0);
        mark("tt_full_wait");
        full.idle();
        short.resume();
        foreach (shortened[index]) begin
            short.search(table_path(shortened[index]), shortened[index], SHORT);
            mark(shortened[index]);
        end

        // Woken before VVSS settles: a controller that waits too little finds
        // every code keeping. The model keeps its full settling time against the
        // shortened wait, which is far shorter than any settling of VVSS.
        short.search(table_path("tt"), "early_wake", 1.0);
        mark("early_wake");

        // Power-down in the middle of a search
        short.macro.load_table(table_path("tt"));
        short.macro.settle_scale = SHORT;
        @(negedge short.clk);
        short.test_mode = 1'b1;
        short.start     = 1'b1;
        @(negedge short.clk);
        short.start = 1'b0;
        wait (short.trim === 3'd5 && short.m_sleep === 1'b1);
        repeat (20) @(negedge short.clk);
        short.power_cycle("power_down_sleep");
        mark("power_down_sleep");

        @(negedge short.clk);
        short.start = 1'b1;
        @(negedge short.clk);
        short.start = 1'b0;
        wait (short.trim === 3'd4 && short.m_sleep === 1'b1);
        wait (short.m_sleep === 1'b0);
        repeat (3) @(negedge short.m_clk);
        short.power_cycle("power_down_read");
        short.test_mode = 1'b0;
        mark("power_down_read");

        short.search(table_path("tt"), "after_power", SHORT);
        mark("after_power_down");
        short.idle();

        report();
    end

    // A hung case ends the run at the watchdog, and the cases after it count
    // as missing. Its limit lies well beyond the longest run, in simulated
    // time, which counts tester cycles.
    initial begin
        #(WATCHDOG_NS);
        $display("tb_trimctl: FAIL watchdog at %0d ns", WATCHDOG_NS);
        watchdog = 1;
        report();
    end

    // Every case ran, and neither model saw a protocol fault
    task automatic report();
        missing = 0;
        for (int index = 0; index < CASES; index++) begin
            if (!ran[index]) begin
                missing++;
                $display("tb_trimctl: FAIL case %s did not run", names[index]);
            end
        end
        failures = full.failures + short.failures + full.macro.errors + short.macro.errors
                   + missing + watchdog;
        $display("tb_trimctl: %0d checks failed, %0d model errors, %0d cases missing",
                 full.failures + short.failures, full.macro.errors + short.macro.errors, missing);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // Pins follow the system's while no search runs, and a word written and
    // read on them comes back
    task automatic pass_through();
        int seed;
        seed = 7;
        short.macro.load_table(table_path("tt"));
        short.macro.settle_scale = SHORT;
        repeat (40) begin
            @(negedge short.clk);
            short.sys_we = $random(seed);
            short.sys_a  = $random(seed);
            short.sys_d  = $random(seed);
            #1 short.check(short.m_we === short.sys_we && short.m_a === short.sys_a
                           && short.m_d === short.sys_d && short.m_clk === short.sys_clk
                           && short.m_sleep === short.sys_sleep,
                           $sformatf("pass_through: pins we %b a %h d %h", short.m_we, short.m_a,
                                     short.m_d));
        end
        short.system_cycle(1'b1, 4'd9, 16'hc3a5);
        short.system_cycle(1'b1, 4'd2, 16'h0ff0);
        short.system_cycle(1'b0, 4'd9, 16'h0000);
        #20 short.check(short.mq === 16'hc3a5, $sformatf("pass_through: read %h, expected c3a5", short.mq));
        short.system_cycle(1'b0, 4'd2, 16'h0000);
        #20 short.check(short.mq === 16'h0ff0, $sformatf("pass_through: read %h, expected 0ff0", short.mq));
        @(negedge short.clk);
        short.sys_sleep = 1'b1;
        #1 short.check(short.m_sleep === 1'b1, "pass_through: sleep");
        @(negedge short.clk);
        short.sys_sleep = 1'b0;
        short.sys_we    = 1'b0;
        short.sys_a     = 4'd0;
        short.sys_d     = 16'h0000;
        repeat (2) @(negedge short.clk);
    endtask

endmodule

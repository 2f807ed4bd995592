// -----------------------------------------------------------------------------
// macro_model.sv       behavioural madkeep macro for the controller benches
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module macro_model #(
    parameter realtime T_Q    = 3.0,
    parameter realtime T_WAKE = 20.0,
    parameter realtime T_READ = 10.0
) (
    input  logic        clk,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic        we,
    input  logic        sleep,
    input  logic [2:0]  trim,
    output logic [15:0] q
);

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    logic [15:0] memory [0:15];
    logic [15:0] held;
    int          lost_checkerboard [0:7];
    int          lost_inverse [0:7];
    longint      settle_ns;
    real         settle_scale = 1.0;
    bit          loaded       = 0;
    bit          asleep       = 0;
    logic [2:0]  sleep_trim;
    realtime     sleep_time   = 0.0;
    realtime     wake_time    = -1.0e9;
    realtime     edge_time    = -1.0e9;
    int          errors       = 0;
    int          writes       = 0;
    int          reads        = 0;
    int          sleeps       = 0;
    int          flips        = 0;
    string       table_path;

    initial begin
        for (int word = 0; word < 16; word++)
            memory[word] = 16'h0000;
        held = 16'h0000;
        if ($value$plusargs("table=%s", table_path))
            load_table(table_path);
    end

    assign q = asleep ? 16'h0000 : held;

    // $isunknown of Icarus 13 misreads some concatenations, so a reduction is used
    function automatic bit unknown(input logic [63:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic void fault(input string what);
        errors++;
        $display("macro_model: error: %s at %0.1f ns (%m)", what, $realtime);
    endfunction

    // -------------------------------------------------------------------------
    // Retention table
    // -------------------------------------------------------------------------

    task automatic load_table(input string path);
        int     file;
        int     line_number;
        int     rows;
        int     code;
        int     checkerboard;
        int     inverse;
        longint settle;
        bit     seen [0:7];
        bit     have_settle;
        string  line;
        string  word;
        loaded      = 0;
        rows        = 0;
        have_settle = 0;
        line_number = 0;
        for (int index = 0; index < 8; index++)
            seen[index] = 0;
        file = $fopen(path, "r");
        if (file == 0) begin
            fault($sformatf("cannot read table %s", path));
            return;
        end
        while ($fgets(line, file) != 0) begin
            line_number++;
            if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#")
                continue;
            if (!have_settle) begin
                if ($sscanf(line, "settle_ns %d", settle) != 1 || word != "settle_ns" || settle < 0) begin
                    fault($sformatf("%s line %0d: expected settle_ns N", path, line_number));
                    $fclose(file);
                    return;
                end
                have_settle = 1;
            end else if ($sscanf(line, "%d %d %d", code, checkerboard, inverse) != 3
                         || code < 0 || code > 7 || seen[code]
                         || checkerboard < 0 || checkerboard > 256
                         || inverse < 0 || inverse > 256) begin
                fault($sformatf("%s line %0d: expected code lost_checkerboard lost_inverse",
                                path, line_number));
                $fclose(file);
                return;
            end else begin
                seen[code]              = 1;
                lost_checkerboard[code] = checkerboard;
                lost_inverse[code]      = inverse;
                rows++;
            end
        end
        $fclose(file);
        if (!have_settle || rows != 8) begin
            fault($sformatf("%s: %0d code lines, expected 8 after settle_ns", path, rows));
            return;
        end
        settle_ns = settle;
        loaded    = 1;
    endtask

    // -------------------------------------------------------------------------
    // Access
    // -------------------------------------------------------------------------

    always @(clk) begin
        if ($realtime > 0 && unknown(clk))
            fault("clk unknown");
    end

    always @(posedge clk) begin
        edge_time = $realtime;
        if (sleep !== 1'b0) begin
            fault(sleep === 1'b1 ? "clock edge during sleep" : "sleep unknown at a clock edge");
        end else if ($realtime - wake_time < T_WAKE) begin
            fault($sformatf("clock edge %0.1f ns after wake", $realtime - wake_time));
        end else if (unknown(we) || unknown(a)) begin
            fault("we or a unknown at a clock edge");
        end else if (we) begin
            if (unknown(d))
                fault("d unknown at a write");
            else begin
                memory[a] = d;
                writes++;
            end
        end else begin
            held <= #(T_Q) memory[a];
            reads++;
        end
    end

    // -------------------------------------------------------------------------
    // Sleep
    // -------------------------------------------------------------------------

    // Pins settle from unknown at time zero, so checks start after it
    always @(sleep) begin
        if ($realtime == 0) begin
            asleep     = (sleep === 1'b1);
            sleep_time = 0;
            held       = 16'h0000;
        end else if (unknown(sleep)) begin
            fault("sleep unknown");
        end else begin
            if (clk !== 1'b0)
                fault("sleep changed while clk is not low");
            if ($realtime - edge_time < T_READ)
                fault("sleep changed during an access");
            if (sleep)
                enter();
            else if (asleep)
                leave();
        end
    end

    always @(trim) begin
        if ($realtime == 0)
            sleep_trim = trim;
        else if (asleep)
            fault("trim changed during sleep");
    end

    task automatic enter();
        asleep     = 1;
        held       = 16'h0000;
        sleep_time = $realtime;
        sleep_trim = trim;
        sleeps++;
        if (unknown(trim))
            fault("trim unknown at sleep entry");
    endtask

    task automatic leave();
        asleep    = 0;
        wake_time = $realtime;
        if (!loaded)
            fault("slept with no retention table");
        else if (!unknown(sleep_trim) && $realtime - sleep_time >= settle_scale * settle_ns)
            lose(sleep_trim);
    endtask

    // Lost bits
    // Cell (a, j) is index 16 a + j. Cells are visited in the order
    // (97 i + 41) mod 256 for i = 0 to 255. A cell whose bit equals the
    // checkerboard's there counts as a checkerboard cell, otherwise as an
    // inverse cell, and the first lost_checkerboard and lost_inverse cells of
    // each kind in that order flip. Every cell is classified before any flips.
    task automatic lose(input logic [2:0] code);
        logic [15:0] snapshot [0:15];
        int          left_checkerboard;
        int          left_inverse;
        int          site;
        int          row;
        int          column;
        bit          board;
        left_checkerboard = lost_checkerboard[code];
        left_inverse      = lost_inverse[code];
        for (int word = 0; word < 16; word++)
            snapshot[word] = memory[word];
        for (int index = 0; index < 256; index++) begin
            site   = (97 * index + 41) % 256;
            row    = site / 16;
            column = site % 16;
            board  = (row + column) % 2;
            if (snapshot[row][column] === board && left_checkerboard > 0) begin
                memory[row][column] = !board;
                left_checkerboard--;
                flips++;
            end else if (snapshot[row][column] === !board && left_inverse > 0) begin
                memory[row][column] = board;
                left_inverse--;
                flips++;
            end
        end
    endtask

endmodule

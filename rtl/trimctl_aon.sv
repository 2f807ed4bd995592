// -----------------------------------------------------------------------------
// trimctl_aon.sv       always-on trim register and isolation
// -----------------------------------------------------------------------------

module trimctl_aon (
    input  logic        clk,
    input  logic        por_n,
    input  logic        pwr_on,
    input  logic        nvm_load,
    input  logic [2:0]  nvm_code,

    input  logic        pin_clk,
    input  logic        pin_we,
    input  logic        pin_sleep,
    input  logic [3:0]  pin_a,
    input  logic [15:0] pin_d,
    input  logic        search_load,
    input  logic [2:0]  search_code,
    input  logic        search_busy,
    input  logic        search_done,
    input  logic        search_clip,
    input  logic        search_zero_keeps,
    input  logic        search_seven_loses,
    input  logic [3:0]  search_lowest,

    output logic        m_clk,
    output logic        m_we,
    output logic        m_sleep,
    output logic [3:0]  m_a,
    output logic [15:0] m_d,
    output logic [2:0]  trim,
    output logic        busy,
    output logic        done,
    output logic        clip,
    output logic        zero_keeps,
    output logic        seven_loses,
    output logic [3:0]  lowest
);

    // -------------------------------------------------------------------------
    // Isolation
    // -------------------------------------------------------------------------

    // The switched outputs are unknown while pwr_on is low, so every one is
    // clamped here: the macro asleep with its clock, write enable, address
    // and data low, and the flags low.
    assign m_clk       = pwr_on & pin_clk;
    assign m_we        = pwr_on & pin_we;
    assign m_sleep     = ~pwr_on | pin_sleep;
    assign m_a         = {4{pwr_on}} & pin_a;
    assign m_d         = {16{pwr_on}} & pin_d;
    assign busy        = pwr_on & search_busy;
    assign done        = pwr_on & search_done;
    assign clip        = pwr_on & search_clip;
    assign zero_keeps  = pwr_on & search_zero_keeps;
    assign seven_loses = pwr_on & search_seven_loses;
    assign lowest      = {4{pwr_on}} & search_lowest;

    // -------------------------------------------------------------------------
    // Trim register
    // -------------------------------------------------------------------------

    // Power-on value is the strongest clamp code. A load from the store is
    // ignored during a search, which owns the register until it ends.
    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n)
            trim <= 3'd7;
        else if (pwr_on && search_load)
            trim <= search_code;
        else if (nvm_load && !busy)
            trim <= nvm_code;
    end

endmodule

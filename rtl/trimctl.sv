// -----------------------------------------------------------------------------
// trimctl.sv           trim-search controller of the madkeep macro
// -----------------------------------------------------------------------------

module trimctl #(
    parameter int WAIT_CYCLES = 200000
) (
    input  logic        clk,
    input  logic        por_n,
    input  logic        pwr_on,
    input  logic        rst_n,
    input  logic        test_mode,
    input  logic        start,
    input  logic        nvm_load,
    input  logic [2:0]  nvm_code,

    input  logic        sys_clk,
    input  logic        sys_we,
    input  logic        sys_sleep,
    input  logic [3:0]  sys_a,
    input  logic [15:0] sys_d,
    input  logic [15:0] mq,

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

    logic        pin_clk;
    logic        pin_we;
    logic        pin_sleep;
    logic [3:0]  pin_a;
    logic [15:0] pin_d;
    logic        search_load;
    logic [2:0]  search_code;
    logic        search_busy;
    logic        search_done;
    logic        search_clip;
    logic        search_zero_keeps;
    logic        search_seven_loses;
    logic [3:0]  search_lowest;

    // Switched domain
    trimctl_search #(
        .WAIT_CYCLES (WAIT_CYCLES)
    ) search (
        .clk         (clk),
        .rst_n       (rst_n),
        .test_mode   (test_mode),
        .start       (start),
        .mq          (mq),
        .sys_clk     (sys_clk),
        .sys_we      (sys_we),
        .sys_sleep   (sys_sleep),
        .sys_a       (sys_a),
        .sys_d       (sys_d),
        .pin_clk     (pin_clk),
        .pin_we      (pin_we),
        .pin_sleep   (pin_sleep),
        .pin_a       (pin_a),
        .pin_d       (pin_d),
        .load        (search_load),
        .load_code   (search_code),
        .busy        (search_busy),
        .done        (search_done),
        .clip        (search_clip),
        .zero_keeps  (search_zero_keeps),
        .seven_loses (search_seven_loses),
        .lowest      (search_lowest)
    );

    // Always-on domain
    trimctl_aon aon (
        .clk                (clk),
        .por_n              (por_n),
        .pwr_on             (pwr_on),
        .nvm_load           (nvm_load),
        .nvm_code           (nvm_code),
        .pin_clk            (pin_clk),
        .pin_we             (pin_we),
        .pin_sleep          (pin_sleep),
        .pin_a              (pin_a),
        .pin_d              (pin_d),
        .search_load        (search_load),
        .search_code        (search_code),
        .search_busy        (search_busy),
        .search_done        (search_done),
        .search_clip        (search_clip),
        .search_zero_keeps  (search_zero_keeps),
        .search_seven_loses (search_seven_loses),
        .search_lowest      (search_lowest),
        .m_clk              (m_clk),
        .m_we               (m_we),
        .m_sleep            (m_sleep),
        .m_a                (m_a),
        .m_d                (m_d),
        .trim               (trim),
        .busy               (busy),
        .done               (done),
        .clip               (clip),
        .zero_keeps         (zero_keeps),
        .seven_loses        (seven_loses),
        .lowest             (lowest)
    );

endmodule

// ------------------------------------------------------------------------------
// logic_instance.svh    cotbin_logic and its nets in a calibration testbench
// ------------------------------------------------------------------------------

// Included inside a testbench module that sets CODE_BITS and PERIOD_NS and
// drives reset, the register port and both comparator decisions.

logic                 clock = 1'b0;
logic                 reset = 1'b1;
logic                 reg_select = 1'b0;
logic                 reg_write = 1'b0;
logic [2:0]           reg_address = '0;
logic [31:0]          reg_write_data = '0;
logic [31:0]          reg_read_data;
logic                 reg_error;
logic [15:0]          word_out;
logic [4:0]           tap_pre, tap_main, tap_post;
logic [30:0]          term_legs;
logic [CODE_BITS-1:0] dcc_code;
logic                 term_decision = 1'b0;
logic                 duty_decision = 1'b0;
logic                 term_swap, duty_swap;

cotbin_logic dut (
    .clock          (clock),
    .reset          (reset),
    .reg_select     (reg_select),
    .reg_write      (reg_write),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_read_data  (reg_read_data),
    .reg_error      (reg_error),
    .word_out       (word_out),
    .tap_pre        (tap_pre),
    .tap_main       (tap_main),
    .tap_post       (tap_post),
    .term_legs      (term_legs),
    .dcc_code       (dcc_code),
    .term_decision  (term_decision),
    .duty_decision  (duty_decision),
    .term_swap      (term_swap),
    .duty_swap      (duty_swap)
);

always #(PERIOD_NS / 2) clock = ~clock;

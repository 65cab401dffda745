// ------------------------------------------------------------------------------
// regs.sv    Control and status registers
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module regs (
    input  logic        clock,
    input  logic        reset,

    // register port
    input  logic        select,
    input  logic        write,
    input  logic [2:0]  address,
    input  logic [31:0] write_data,
    output logic [31:0] read_data,
    output logic        access_error,

    // fields out
    output logic        enable,
    output logic        prbs_on,
    output logic        override,
    output logic        insert_error,
    output logic        start,
    output logic [4:0]  tap_pre,
    output logic [4:0]  tap_main,
    output logic [4:0]  tap_post,
    output logic [4:0]  term_written,
    output logic [7:0]  dcc_written,
    output logic [15:0] timeout,

    // fields in
    input  logic [2:0]  state,
    input  logic        done,
    input  logic        term_fail,
    input  logic        duty_fail,
    input  logic        term_timeout,
    input  logic        duty_timeout,
    input  logic [4:0]  term_found,
    input  logic [7:0]  dcc_found,
    input  logic [15:0] prbs_errors
);

    // ------------------------------------------------------------------------------
    // Register map
    // ------------------------------------------------------------------------------

    localparam logic [2:0]  CTRL          = 3'd0;
    localparam logic [2:0]  STATUS        = 3'd1;
    localparam logic [2:0]  TAPS          = 3'd2;
    localparam logic [2:0]  TERM          = 3'd3;
    localparam logic [2:0]  DCC           = 3'd4;
    localparam logic [2:0]  TIMEOUT       = 3'd5;
    localparam logic [2:0]  PRBS_ERR      = 3'd6;

    localparam logic [4:0]  PRE_RESET     = 5'd31;    // pre tap held at its top
    localparam logic [4:0]  TERM_RESET    = 5'd15;    // 50 ohm at tt
    localparam logic [7:0]  DCC_RESET     = 8'd128;   // 50 % at tt
    localparam logic [15:0] TIMEOUT_RESET = 16'd64;

    logic        port_select;
    logic        port_write;
    logic [2:0]  port_address;
    logic [31:0] port_write_data;
    logic        writing;
    logic        refused;
    logic [31:0] field_data;
    logic [4:0]  term_read;
    logic [7:0]  dcc_read;

    // ------------------------------------------------------------------------------
    // Port registers
    // ------------------------------------------------------------------------------

    // Every access is taken into registers at the edge that samples it, and
    // is decoded in the cycle after, so no path runs from port to port.
    always_ff @(posedge clock) begin
        if (reset) begin
            port_select <= 1'b0;
            port_write  <= 1'b0;
        end else begin
            port_select <= select;
            port_write  <= write;
        end
        port_address    <= address;
        port_write_data <= write_data;
    end

    assign writing = port_select && port_write;

    // ------------------------------------------------------------------------------
    // Decode and read
    // ------------------------------------------------------------------------------

    assign refused = port_address > PRBS_ERR ||
                     (port_write && (port_address == STATUS || port_address == PRBS_ERR));

    always_comb begin
        field_data = '0;
        case (port_address)
            CTRL:     field_data[4:0]  = {1'b0, override, prbs_on, 1'b0, enable};
            STATUS:   field_data[7:0]  = {duty_timeout, term_timeout, duty_fail, term_fail,
                                          done, state};
            TAPS:     field_data[14:0] = {tap_post, tap_main, tap_pre};
            TERM:     field_data[4:0]  = term_read;
            DCC:      field_data[7:0]  = dcc_read;
            TIMEOUT:  field_data[15:0] = timeout;
            PRBS_ERR: field_data[15:0] = prbs_errors;
            default:  ;
        endcase
    end

    // Read data holds the last access, and a refused access reads 0. The
    // error is high for the one cycle after the access that raised it. The
    // codes in use are registered first, because the override select and
    // the read select in one cycle miss the slow corner, so a read shows
    // them as they stood a cycle before its decode.
    always_ff @(posedge clock) begin
        if (reset) begin
            read_data    <= '0;
            access_error <= 1'b0;
            term_read    <= TERM_RESET;
            dcc_read     <= DCC_RESET;
        end else begin
            term_read    <= override ? term_written : term_found;
            dcc_read     <= override ? dcc_written : dcc_found;
            access_error <= port_select && refused;
            if (port_select)
                read_data <= refused ? '0 : field_data;
        end
    end

    // ------------------------------------------------------------------------------
    // Write
    // ------------------------------------------------------------------------------

    // Start and insert_error are registered, so a single write of enable and
    // start raises start in the first cycle that already has enable high.
    always_ff @(posedge clock) begin
        if (reset) begin
            enable       <= 1'b0;
            prbs_on      <= 1'b0;
            override     <= 1'b0;
            start        <= 1'b0;
            insert_error <= 1'b0;
            tap_pre      <= PRE_RESET;
            tap_main     <= '0;
            tap_post     <= '0;
            term_written <= TERM_RESET;
            dcc_written  <= DCC_RESET;
            timeout      <= TIMEOUT_RESET;
        end else begin
            start        <= 1'b0;
            insert_error <= 1'b0;

            if (writing) begin
                case (port_address)
                    CTRL: begin
                        enable       <= port_write_data[0];
                        start        <= port_write_data[1];
                        prbs_on      <= port_write_data[2];
                        override     <= port_write_data[3];
                        insert_error <= port_write_data[4];
                    end
                    TAPS: begin
                        tap_pre      <= port_write_data[4:0];
                        tap_main     <= port_write_data[9:5];
                        tap_post     <= port_write_data[14:10];
                    end
                    TERM:    term_written <= port_write_data[4:0];
                    DCC:     dcc_written  <= port_write_data[7:0];
                    TIMEOUT: timeout      <= port_write_data[15:0];
                    default: ;
                endcase
            end
        end
    end

endmodule

// ------------------------------------------------------------------------------
// register_port.svh    Register port tasks of the calibration testbenches
// ------------------------------------------------------------------------------

// Included inside a testbench module that drives cotbin_logic's register
// port from its own clock, reg_select, reg_write, reg_address,
// reg_write_data, reg_read_data and reg_error.

// The request is held for one cycle. The port is registered on both sides,
// so the read data and error are taken two cycles after the sampling edge.
task automatic access(input logic write, input logic [2:0] address, input logic [31:0] data,
                      output logic [31:0] read);
    @(negedge clock);
    reg_select     = 1'b1;
    reg_write      = write;
    reg_address    = address;
    reg_write_data = data;
    @(negedge clock);
    reg_select = 1'b0;
    reg_write  = 1'b0;
    @(negedge clock);
    read = reg_read_data;
    if (reg_error !== 1'b0)
        $fatal(1, "%m: register access to %0d raised reg_error", address);
endtask

task automatic write_register(input logic [2:0] address, input logic [31:0] data);
    logic [31:0] ignored;
    access(1'b1, address, data, ignored);
endtask

task automatic read_register(input logic [2:0] address, output logic [31:0] data);
    access(1'b0, address, '0, data);
endtask

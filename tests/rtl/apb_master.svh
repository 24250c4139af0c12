// APB master tasks for the testbenches of tumiclk_ctrl, included inside the testbench module, which
// declares pclk, psel, penable, pwrite, paddr, pwdata and prdata. Signals are driven 1 ps after the
// rising pclk edge, and prdata is taken at the edge that ends the access phase, as the APB master
// does.

task automatic apb_write(input logic [2:0] address, input logic [15:0] data);
    @(posedge pclk);
    #1;
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(posedge pclk);
    #1;
    penable = 1'b1;
    @(posedge pclk);
    #1;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    pwdata = '0;
endtask

task automatic apb_read(input logic [2:0] address, output logic [15:0] data);
    @(posedge pclk);
    #1;
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = address;
    @(posedge pclk);
    #1;
    penable = 1'b1;
    @(posedge pclk);
    data = prdata;
    #1;
    psel = 1'b0;
    penable = 1'b0;
endtask

// APB transfers on the reference clock, one access phase, no wait states.
task automatic apb_write(input logic [7:0] address, input logic [31:0] data, output logic error);
    @(posedge ref_clk);
    #1 psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data; penable = 1'b0;
    @(posedge ref_clk);
    #1 penable = 1'b1;
    #8 error = pslverr;
    @(posedge ref_clk);
    #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
endtask

task automatic apb_read(input logic [7:0] address, output logic [31:0] data, output logic error);
    @(posedge ref_clk);
    #1 psel = 1'b1; pwrite = 1'b0; paddr = address; penable = 1'b0;
    @(posedge ref_clk);
    #1 penable = 1'b1;
    #8 begin
        data = prdata;
        error = pslverr;
    end
    @(posedge ref_clk);
    #1 psel = 1'b0; penable = 1'b0;
endtask

`timescale 1ns / 1ps

module reset_tb;

    logic clk = 1'b0;
    logic pd;
    logic ce = 1'b0;
    logic we = 1'b0;
    logic [3:0] a = 4'd0;
    wire  [3:0] ra;
    wire  rd, wr, refresh, ready, wclk;
    integer unknown = 0;

    bagel_ctrl dut (
        .clk(clk), .pd(pd), .ce(ce), .we(we),
        .a0(a[0]), .a1(a[1]), .a2(a[2]), .a3(a[3]),
        .ra0(ra[0]), .ra1(ra[1]), .ra2(ra[2]), .ra3(ra[3]),
        .rd(rd), .wr(wr), .refresh(refresh), .ready(ready), .wclk(wclk)
    );

    task automatic count_unknown;
        logic [8:0] outputs;
        outputs = {ra, rd, wr, refresh, ready, wclk};
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown++;
    endtask

    // pd high from time zero with no clock edge
    initial begin
        pd = 1'b1;
        #100;
        count_unknown();
        if (ready !== 1'b0)
            unknown++;

        // clock running in power-down, then one edge after release
        repeat (3) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
            count_unknown();
        end
        #2 pd = 1'b0;
        #3 clk = 1'b1;
        #5 clk = 1'b0;
        count_unknown();
        if (ready !== 1'b1)
            unknown++;

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

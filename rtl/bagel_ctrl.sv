module bagel_ctrl (
    input  logic clk,
    input  logic pd,
    input  logic ce,
    input  logic we,
    input  logic a0,
    input  logic a1,
    input  logic a2,
    input  logic a3,
    output logic ra0,
    output logic ra1,
    output logic ra2,
    output logic ra3,
    output logic rd,
    output logic wr,
    output logic refresh,
    output logic ready,
    output logic wclk
);

    logic       write_enable;
    logic       write_clock;
    logic       ce_held;
    logic       we_held;
    logic [3:0] a_held;

    // input hold delay
    // the pins may change 0.2 ns after CLK, earlier than clkg reaches the
    // flops at the slow corner, so each sampled pin passes a delay cell
    sg13g2_dlygate4sd3_1 ce_delay (.X(ce_held), .A(ce));
    sg13g2_dlygate4sd3_1 we_delay (.X(we_held), .A(we));
    sg13g2_dlygate4sd3_1 a0_delay (.X(a_held[0]), .A(a0));
    sg13g2_dlygate4sd3_1 a1_delay (.X(a_held[1]), .A(a1));
    sg13g2_dlygate4sd3_1 a2_delay (.X(a_held[2]), .A(a2));
    sg13g2_dlygate4sd3_1 a3_delay (.X(a_held[3]), .A(a3));

    // ready rises at the first edge that samples pd low
    always_ff @(posedge clk or posedge pd)
        if (pd)
            ready <= 1'b0;
        else
            ready <= 1'b1;

    // command and address
    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            rd <= 1'b0;
            wr <= 1'b0;
            {ra3, ra2, ra1, ra0} <= 4'd0;
        end else begin
            rd <= ce_held & ~we_held & ready;
            wr <= ce_held & we_held & ready;
            {ra3, ra2, ra1, ra0} <= a_held;
        end

    // refresh timer not built yet
    assign refresh = 1'b0;

    // the enable is latched while clk is low, so the data flops take d at the
    // same edge that samples we, not after wr has been registered
    assign write_enable = ce_held & we_held & ready;

    sg13g2_lgcp_1 write_clock_gate (
        .GCLK(write_clock),
        .CLK (clk),
        .GATE(write_enable)
    );

    // sixteen data flops and the row of wire
    sg13g2_buf_4 write_clock_driver (.X(wclk), .A(write_clock));

endmodule

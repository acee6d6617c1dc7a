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
    logic [1:0] phase;
    logic [2:0] count;
    logic       count_clock;
    logic       due;
    logic       request;
    logic       serve;
    logic       flag_enable;
    logic       flag_clock;
    logic [3:0] refresh_row;
    logic       row_clock;

    // input hold delay
    // the pins may change 0.2 ns after CLK, earlier than clkg reaches the
    // flops at the slow corner, so each sampled pin passes a delay cell.
    // the address moves in every cycle of a run of reads and reaches its
    // flops through the row mux, so it takes the shortest and cheapest cell.
    sg13g2_dlygate4sd3_1 ce_delay (.X(ce_held), .A(ce));
    sg13g2_dlygate4sd3_1 we_delay (.X(we_held), .A(we));
    sg13g2_dlygate4sd1_1 a0_delay (.X(a_held[0]), .A(a0));
    sg13g2_dlygate4sd1_1 a1_delay (.X(a_held[1]), .A(a1));
    sg13g2_dlygate4sd1_1 a2_delay (.X(a_held[2]), .A(a2));
    sg13g2_dlygate4sd1_1 a3_delay (.X(a_held[3]), .A(a3));

    // refresh timer
    // a two-bit johnson counter divides the edges by four, so each of its
    // flops toggles on every second edge and the enable of the count gate on
    // every fourth. the count of eight runs on that gate, and the timer is
    // due at the 32nd edge. a binary bit 0 with a gate enabled by it drew more,
    // since its flop toggles and its gate latches on every edge. a ripple
    // counter would draw less still, but its stages would be clocked from
    // flop outputs, which the stock flow leaves untimed.
    always_ff @(posedge clk or posedge pd)
        if (pd)
            phase <= 2'b00;
        else
            phase <= {phase[0], ~phase[1]};

    sg13g2_lgcp_1 count_clock_gate (
        .GCLK(count_clock),
        .CLK (clk),
        .GATE(phase == 2'b10)
    );

    always_ff @(posedge count_clock or posedge pd)
        if (pd)
            count <= 3'd0;
        else
            count <= count + 3'd1;

    assign due = (phase == 2'b10) & (&count);

    // ready and refresh request
    // ready rises at the first edge that samples pd low. the request is
    // raised every 32 edges and held until an edge without a user command.
    // a request that falls due while one still waits is merged with it, and
    // the row counter moves only when a row is served, so no row is skipped.
    // both flags change only at the edges that this gate lets through, so
    // neither sees the other edges of a run of reads.
    assign serve = request & ~ce_held;
    assign flag_enable = ~ready | due | serve;

    sg13g2_lgcp_1 flag_clock_gate (
        .GCLK(flag_clock),
        .CLK (clk),
        .GATE(flag_enable)
    );

    always_ff @(posedge flag_clock or posedge pd)
        if (pd)
            ready <= 1'b0;
        else
            ready <= 1'b1;

    always_ff @(posedge flag_clock or posedge pd)
        if (pd)
            request <= 1'b0;
        else if (due)
            request <= 1'b1;
        else if (serve)
            request <= 1'b0;

    // refresh row
    // its gate hangs from the flag clock, since serve opens that gate too,
    // so no gate of the row counter sees the edges of a run of reads
    sg13g2_lgcp_1 row_clock_gate (
        .GCLK(row_clock),
        .CLK (flag_clock),
        .GATE(serve)
    );

    always_ff @(posedge row_clock or posedge pd)
        if (pd)
            refresh_row <= 4'd0;
        else
            refresh_row <= refresh_row + 4'd1;

    // command and address
    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            rd <= 1'b0;
            wr <= 1'b0;
            refresh <= 1'b0;
            {ra3, ra2, ra1, ra0} <= 4'd0;
        end else begin
            rd <= ce_held & ~we_held & ready;
            wr <= ce_held & we_held & ready;
            refresh <= serve;
            {ra3, ra2, ra1, ra0} <= serve ? refresh_row : a_held;
        end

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

`timescale 1ns / 1ps

module logic_tb;

    // a row that is neither written nor refreshed for 10 us at 100 MHz is lost
    localparam int RETENTION_CYCLES = 1000;
    localparam int REQUEST_PERIOD = 32;
    localparam int SHOWN_FAILURES = 20;

    logic        clk = 1'b0;
    logic        pd;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  a = 4'd0;
    logic [15:0] d = 16'd0;
    wire  [3:0]  ra;
    wire         rd, wr, refresh, ready, wclk;
    integer      seed = 20261;
    integer      failures = 0;

    // the macro's CLK gate: PD changes only while CLK is low
    wire clock_gated = clk & ~pd;

    bagel_ctrl dut (
        .clk(clock_gated), .pd(pd), .ce(ce), .we(we),
        .a0(a[0]), .a1(a[1]), .a2(a[2]), .a3(a[3]),
        .ra0(ra[0]), .ra1(ra[1]), .ra2(ra[2]), .ra3(ra[3]),
        .rd(rd), .wr(wr), .refresh(refresh), .ready(ready), .wclk(wclk)
    );

    always #5 clk = ~clk;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("%0t: %s", $time, message);
    endtask

    // macro model
    logic [15:0] memory [16];
    integer      restored [16];
    logic [15:0] data_held;
    logic [15:0] sense;
    logic [15:0] q = 16'bx;
    integer      cycle = 0;

    function automatic logic [15:0] stored(input logic [3:0] row);
        if (cycle - restored[row] > RETENTION_CYCLES)
            return 16'bx;
        return memory[row];
    endfunction

    always @(posedge clock_gated)
        cycle++;

    always @(posedge wclk)
        data_held <= d;

    // read in the high phase, write or write back in the low phase
    always @(negedge clock_gated) begin
        if (rd + wr + refresh > 1)
            fail($sformatf("rd %b wr %b refresh %b in one cycle", rd, wr, refresh));
        if (rd || refresh)
            sense = stored(ra);
        if (rd)
            q = sense;
        if (wr) begin
            memory[ra] = data_held;
            restored[ra] = cycle;
        end
        if (refresh) begin
            memory[ra] = sense;
            restored[ra] = cycle;
        end
    end

    always @(posedge pd)
        for (int row = 0; row < 16; row++)
            memory[row] = 16'bx;

    // reference
    logic [15:0] expected [16];
    logic [15:0] expected_q = 16'bx;
    logic [15:0] written = 16'd0;
    integer      since_wake = 0;
    logic        pending = 1'b0;
    integer      pending_since;
    logic [3:0]  next_row = 4'd0;
    integer      wclk_pulses = 0;
    logic        write_cycle = 1'b0;

    // coverage
    integer refreshes = 0;
    integer waited = 0;
    integer wraps = 0;
    integer q_checks = 0;
    integer wakes = 0;

    always @(posedge pd) begin
        since_wake = 0;
        pending = 1'b0;
        next_row = 4'd0;
        written = 16'd0;
        for (int row = 0; row < 16; row++)
            expected[row] = 16'bx;
    end

    always @(posedge wclk)
        wclk_pulses++;

    always @(negedge clk) begin
        if (wclk_pulses != (write_cycle ? 1 : 0))
            fail($sformatf("%0d wclk pulses in a cycle with write %b", wclk_pulses, write_cycle));
        wclk_pulses = 0;
        write_cycle = 1'b0;
        if (pd && {ra, rd, wr, refresh, ready, wclk} !== 9'd0)
            fail($sformatf("outputs %b in power-down", {ra, rd, wr, refresh, ready, wclk}));
    end

    always @(posedge clock_gated) begin : edge_check
        logic        ce_now, we_now, ready_before, command, expect_refresh;
        logic [3:0]  a_now, expect_row;
        logic [15:0] d_now;

        // q is due before this edge and held between reads
        if (expected_q !== 16'bx) begin
            if (q !== expected_q)
                fail($sformatf("q %h, expected %h", q, expected_q));
            q_checks++;
        end

        ce_now = ce;
        we_now = we;
        a_now = a;
        d_now = d;
        ready_before = ready;
        command = ce_now & ready_before;

        expect_refresh = pending & ~ce_now;
        expect_row = next_row;
        if (expect_refresh) begin
            pending = 1'b0;
            if (since_wake > pending_since)
                waited++;
            if (next_row == 4'd15)
                wraps++;
            next_row++;
            refreshes++;
        end
        since_wake++;
        if (since_wake == 1)
            wakes++;
        if (since_wake % REQUEST_PERIOD == 0 && !pending) begin
            pending = 1'b1;
            pending_since = since_wake;
        end

        if (command && we_now) begin
            expected[a_now] = d_now;
            written[a_now] = 1'b1;
            write_cycle = 1'b1;
        end
        if (command && !we_now)
            expected_q = expected[a_now];

        #1;
        if (ready !== 1'b1)
            fail("ready low after an edge that samples pd low");
        if (rd !== (command & ~we_now) || wr !== (command & we_now))
            fail($sformatf("rd %b wr %b after ce %b we %b ready %b", rd, wr, ce_now, we_now, ready_before));
        if (refresh !== expect_refresh)
            fail($sformatf("refresh %b, expected %b", refresh, expect_refresh));
        if (command && ra !== a_now)
            fail($sformatf("row %0d for address %0d", ra, a_now));
        if (expect_refresh && ra !== expect_row)
            fail($sformatf("refresh of row %0d, expected row %0d", ra, expect_row));
    end

    // stimulus
    task automatic cycle_with(input logic enable, input logic write, input logic [3:0] address,
                              input logic [15:0] data);
        @(negedge clk);
        #1;
        ce = enable;
        we = write;
        a = address;
        d = data;
    endtask

    task automatic idle(input int count);
        repeat (count)
            cycle_with(1'b0, 1'b0, $unsigned($random(seed)) % 16, d);
    endtask

    task automatic write_word(input logic [3:0] address);
        cycle_with(1'b1, 1'b1, address, $random(seed));
    endtask

    // reads only rows written since the wake, so every read has a known answer
    task automatic read_word();
        logic [3:0] address;
        address = $unsigned($random(seed)) % 16;
        while (!written[address])
            address++;
        cycle_with(1'b1, 1'b0, address, d);
    endtask

    task automatic traffic(input int count, input int enable_percent, input int write_percent);
        repeat (count) begin
            if ($unsigned($random(seed)) % 100 >= enable_percent)
                idle(1);
            else if (written == 16'd0 || $unsigned($random(seed)) % 100 < write_percent)
                write_word($unsigned($random(seed)) % 16);
            else
                read_word();
        end
    endtask

    task automatic power_down(input int cycles);
        @(negedge clk);
        #1;
        pd = 1'b1;
        ce = 1'b0;
        repeat (cycles)
            @(negedge clk);
        #1;
        pd = 1'b0;
    endtask

    // a command on the pins at the edge that samples PD low, which READY has not yet allowed
    task automatic wake_into_command(input logic write);
        @(negedge clk);
        #1;
        pd = 1'b1;
        ce = 1'b0;
        repeat (5)
            @(negedge clk);
        #1;
        ce = 1'b1;
        we = write;
        a = $unsigned($random(seed)) % 16;
        d = $random(seed);
        pd = 1'b0;
    endtask

    // a request raised at an edge and held by reads up to the edge before the next one falls
    // due, so the first is served at the edge that raises the second, and the second must stay
    task automatic request_held_through_reads();
        integer earlier;
        idle(1);
        while ((since_wake + 1) % REQUEST_PERIOD != 0)
            idle(1);
        repeat (REQUEST_PERIOD - 1)
            read_word();
        earlier = refreshes;
        idle(3);
        if (refreshes - earlier != 2)
            fail($sformatf("%0d refreshes in the two cycles after a held request, expected 2",
                           refreshes - earlier));
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        pd = 1'b1;
        for (int row = 0; row < 16; row++) begin
            memory[row] = 16'bx;
            restored[row] = 0;
            expected[row] = 16'bx;
        end
        repeat (3)
            @(negedge clk);
        #1;
        pd = 1'b0;
        idle(1);

        // first request waits through 40 reads
        for (int row = 0; row < 16; row++)
            write_word(row);
        repeat (40)
            read_word();
        idle(2);
        if (refreshes != 1)
            fail($sformatf("%0d refreshes after the first request was due, expected 1", refreshes));

        // a request served at the edge that raises the next
        repeat (3)
            request_held_through_reads();

        // idle, rows in order and around
        idle(40 * REQUEST_PERIOD);

        // random traffic with bursts longer than the request period
        traffic(3000, 75, 50);
        repeat (4) begin
            repeat (80)
                read_word();
            traffic(500, 60, 40);
        end

        // reads only, so the rows live on refresh alone
        traffic(4000, 80, 0);

        // power-down in the middle of traffic
        power_down(5);
        traffic(2000, 75, 50);
        traffic(3000, 80, 0);
        idle(2);

        // wakes into a write and into a read
        wake_into_command(1'b1);
        traffic(300, 75, 50);
        wake_into_command(1'b0);
        traffic(300, 75, 50);
        request_held_through_reads();
        idle(2);

        if (refreshes < 100 || waited < 10 || wraps < 4 || q_checks < 5000 || wakes != 4)
            fail($sformatf("coverage: %0d refreshes, %0d waited, %0d wraps, %0d q checks, %0d wakes",
                           refreshes, waited, wraps, q_checks, wakes));
        $display("refreshes = %0d", refreshes);
        $display("q_checks = %0d", q_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

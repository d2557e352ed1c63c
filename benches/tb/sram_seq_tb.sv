// Self-checking testbench of sram_seq: reset, first-edge requests and control windows.
`timescale 1ns/1ps

module sram_seq_tb;

    localparam real PERIOD = 1.0;
    localparam real SLACK = 0.05;     // an output edge may trail its clock edge by this much

    logic        TCLK = 1'b0;
    logic        RST_N, EN, WE, SPEED;
    logic [3:0]  A;
    logic [15:0] D;
    wire         PRE_N, WDEN, WWL_EN, RWL_EN, SAE, RDY;
    wire  [3:0]  AQ;
    wire  [15:0] DQ;

    sram_seq dut (.*);

    always #(PERIOD / 2) TCLK = ~TCLK;

    integer failures = 0;
    integer unknown_outputs = 0;
    integer accesses = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    // TRANSITION LOG
    localparam int LOG = 8192;
    real    log_time [LOG];
    integer log_signal [LOG];
    logic   log_value [LOG];
    integer log_count = 0;
    string  names [6] = '{"PRE_N", "WDEN", "WWL_EN", "RWL_EN", "SAE", "RDY"};

    task automatic note(input integer signal, input logic value);
        if (log_count < LOG) begin
            log_time[log_count]   = $realtime;
            log_signal[log_count] = signal;
            log_value[log_count]  = value;
            log_count++;
        end
    endtask

    always @(PRE_N)  note(0, PRE_N);
    always @(WDEN)   note(1, WDEN);
    always @(WWL_EN) note(2, WWL_EN);
    always @(RWL_EN) note(3, RWL_EN);
    always @(SAE)    note(4, SAE);
    always @(RDY)    note(5, RDY);

    // UNKNOWN OUTPUTS
    // Checked from one count after RST_N first falls, inputs still unknown then.
    logic checking_unknown = 1'b0;
    logic [41:0] seen_unknown = '0;

    always @(negedge TCLK or posedge TCLK) if (checking_unknown) begin
        logic [41:0] outputs;
        outputs = {PRE_N, WDEN, WWL_EN, RWL_EN, SAE, RDY, AQ, DQ};
        for (int i = 0; i < 42; i++)
            if ((outputs[i] === 1'bx || outputs[i] === 1'bz) && !seen_unknown[i]) begin
                seen_unknown[i] = 1'b1;
                unknown_outputs++;
                fail($sformatf("output bit %0d of {PRE_N..DQ} is %b", i, outputs[i]));
            end
    end

    // REQUEST MONITOR
    // Pins are sampled half a count before each rising edge, where they are settled.
    logic        rdy_seen, en_seen, we_seen, speed_seen;
    logic [3:0]  a_seen;
    logic [15:0] d_seen;
    real         first_ready_edge = -1.0;
    logic        want_first_ready = 1'b0;
    event        accepted;

    always @(negedge TCLK) begin
        rdy_seen   = RDY;
        en_seen    = EN;
        we_seen    = WE;
        speed_seen = SPEED;
        a_seen     = A;
        d_seen     = D;
    end

    always @(posedge TCLK) begin
        if (want_first_ready && rdy_seen === 1'b1) begin
            first_ready_edge = $realtime;
            want_first_ready = 1'b0;
        end
        if (rdy_seen === 1'b1 && en_seen === 1'b1) begin
            accesses++;
            ->accepted;
            fork
                check_access($realtime, we_seen, speed_seen, a_seen, d_seen, DQ);
            join_none
        end
    end

    // ACCESS CHECK
`define EXPECT(AT, SIGNAL, VALUE) begin times[expected] = AT; signals[expected] = SIGNAL; values[expected] = VALUE; expected++; end

    task automatic check_access(input real start, input logic write, input logic fast,
                                input logic [3:0] address, input logic [15:0] data, input logic [15:0] data_before);
        real    times [16];
        integer signals [16];
        logic   values [16];
        integer expected = 0;
        real    pre_fall, wdn_fall, wl_rise, wl_fall, sae_rise, sae_fall, ready_rise;
        integer word_line;
        string  kind;
        integer found;

        kind = $sformatf("%s %s at %0.1f ns", write ? "write" : "read", fast ? "fast" : "slow", start);
        if (write) begin
            word_line  = 2;
            pre_fall   = fast ? 3.5 : 4.5;
            wdn_fall   = fast ? 3.0 : 4.0;
            wl_rise    = 1.0;
            wl_fall    = fast ? 2.0 : 3.0;
            ready_rise = fast ? 4.0 : 5.0;
        end else begin
            word_line  = 3;
            pre_fall   = fast ? 3.0 : 5.0;
            wl_rise    = 1.0;
            wl_fall    = fast ? 2.0 : 3.0;
            sae_rise   = fast ? 2.0 : 3.0;
            sae_fall   = fast ? 3.0 : 5.0;
            ready_rise = fast ? 4.0 : 6.0;
        end

        `EXPECT(0.0, 0, 1'b1)
        `EXPECT(0.0, 5, 1'b0)
        `EXPECT(pre_fall, 0, 1'b0)
        `EXPECT(wl_rise, word_line, 1'b1)
        `EXPECT(wl_fall, word_line, 1'b0)
        `EXPECT(ready_rise, 5, 1'b1)
        if (write) begin
            `EXPECT(0.5, 1, 1'b1)
            `EXPECT(wdn_fall, 1, 1'b0)
        end else begin
            `EXPECT(sae_rise, 4, 1'b1)
            `EXPECT(sae_fall, 4, 1'b0)
        end

        #((ready_rise + 0.75) * PERIOD);

        // every expected edge exactly once, and no other edge in the access
        found = 0;
        for (int i = 0; i < log_count; i++) begin
            real offset;
            logic matched;
            offset = (log_time[i] - start) / PERIOD;
            if (offset < -SLACK || offset >= ready_rise + 0.75) continue;
            matched = 1'b0;
            for (int e = 0; e < expected; e++)
                if (signals[e] == log_signal[i] && values[e] === log_value[i]
                    && offset >= times[e] - 1e-6 && offset <= times[e] + SLACK) begin
                    matched = 1'b1;
                    times[e] = -100.0;
                end
            if (matched) found++;
            else fail($sformatf("%s: %s went %b at count %0.3f", kind, names[log_signal[i]], log_value[i], offset));
        end
        for (int e = 0; e < expected; e++)
            if (times[e] > -50.0)
                fail($sformatf("%s: %s never went %b at count %0.1f", kind, names[signals[e]], values[e], times[e]));

        if (AQ !== address) fail($sformatf("%s: AQ = %h, expected %h", kind, AQ, address));
        if (write && DQ !== data) fail($sformatf("%s: DQ = %h, expected %h", kind, DQ, data));
        if (!write && DQ !== data_before) fail($sformatf("%s: DQ changed on a read to %h", kind, DQ));
    endtask

    // STIMULUS
    task automatic drive_unknown;
        EN = 1'bx; WE = 1'bx; SPEED = 1'bx; A = 'x; D = 'x;
    endtask

    task automatic request(input logic write, input logic fast, input logic [3:0] address, input logic [15:0] data);
        EN = 1'b1; WE = write; SPEED = fast; A = address;
        D = write ? data : 'x;              // D is only taken on writes
    endtask

    // Issues one request after the next rising edge and holds it until it is taken.
    task automatic issue(input logic write, input logic fast, input logic [3:0] address, input logic [15:0] data);
        @(posedge TCLK) #(0.2 * PERIOD);
        request(write, fast, address, data);
        @accepted;
        #(0.2 * PERIOD);
        EN = 1'b0;
        WE = ~write; SPEED = ~fast; A = ~address; D = ~data;   // ignored while busy
    endtask

    task automatic wait_idle;
        while (RDY !== 1'b1) @(posedge TCLK);
        repeat (2) @(posedge TCLK);
    endtask

    task automatic reset_with(input logic write, input logic fast, input logic [3:0] address,
                              input logic [15:0] data);
        real release_time;
        drive_unknown();
        @(posedge TCLK) #(0.2 * PERIOD);
        RST_N = 1'b0;
        repeat (4) begin
            @(negedge TCLK);
            if (RDY !== 1'b0) fail("RDY is not 0 in reset");
            if (PRE_N !== 1'b0 || WDEN !== 1'b0 || WWL_EN !== 1'b0 || RWL_EN !== 1'b0 || SAE !== 1'b0)
                fail("controls are not idle in reset");
        end

        // release with the request already waiting, so the first edge with RDY = 1 must take it
        @(posedge TCLK) #(0.2 * PERIOD);
        RST_N = 1'b1;
        release_time = $realtime;
        request(write, fast, address, data);
        want_first_ready = 1'b1;
        @accepted;
        if ($realtime != first_ready_edge)
            fail($sformatf("request at the first RDY edge %0.1f ns was not taken", first_ready_edge));
        if ($realtime - release_time > 6.0 * PERIOD)
            fail("RDY took more than six counts to rise after reset");
        #(0.2 * PERIOD);
        EN = 1'b0;
        wait_idle();
    endtask

    initial begin
        RST_N = 1'bx;
        drive_unknown();
        #(2.2 * PERIOD);
        RST_N = 1'b0;
        #(1.0 * PERIOD);
        checking_unknown = 1'b1;

        reset_with(1'b0, 1'b1, 4'h5, 16'h0000);      // read at the first edge
        reset_with(1'b1, 1'b1, 4'ha, 16'h5555);      // write at the first edge
        reset_with(1'b0, 1'b0, 4'h3, 16'h0000);      // slow read at the first edge

        // single accesses with idle counts between
        issue(1'b1, 1'b1, 4'h1, 16'h1234); wait_idle();
        issue(1'b0, 1'b1, 4'h2, 16'h0000); wait_idle();
        issue(1'b1, 1'b0, 4'h4, 16'habcd); wait_idle();
        issue(1'b0, 1'b0, 4'h8, 16'h0000); wait_idle();

        // back to back: each request waits at the pins and is taken at the first RDY edge
        @(posedge TCLK) #(0.2 * PERIOD);
        for (int i = 0; i < 16; i++) begin
            logic write, fast;
            write = i[0];
            fast  = i[1] ^ i[2];
            request(write, fast, i[3:0], {4{i[3:0] ^ 4'h9}});
            @accepted;
            #(0.2 * PERIOD);
        end
        EN = 1'b0;
        wait_idle();
        #(12 * PERIOD);

        if (accesses != 23) fail($sformatf("%0d accesses taken, expected 23", accesses));
        $display("accesses = %0d", accesses);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0) $fatal(1, "sram_seq_tb failed");
        $finish;
    end

    initial begin
        #(2000 * PERIOD);
        $fatal(1, "sram_seq_tb timed out");
    end

endmodule

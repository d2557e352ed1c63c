// Self-checking testbench of sram_seq: reset, first-edge requests and control windows.
`timescale 1ns/1ps

`ifndef SAE_FAST
`define SAE_FAST 2
`endif
`ifndef SAE_SLOW
`define SAE_SLOW 5
`endif

module sram_seq_tb;

    localparam real PERIOD = 1.0;
    localparam real SLACK = 0.05;     // an output edge may trail its clock edge by this much
    localparam int  SAE_FAST_HALVES = `SAE_FAST;
    localparam int  SAE_SLOW_HALVES = `SAE_SLOW;

    logic        TCLK = 1'b0;
    logic        RST_N, EN, WE, SPEED;
    logic [3:0]  A;
    logic [15:0] D;
    wire         RPRE_N, WPRE_N, WDEN, WWL_EN, RWL_EN, SAE, RDY;
    wire  [3:0]  AQ;
    wire  [15:0] DQ;

`ifdef GATE_NETLIST
    sram_seq dut (.*);
`else
    sram_seq #(.SAE_FAST_HALVES(SAE_FAST_HALVES), .SAE_SLOW_HALVES(SAE_SLOW_HALVES)) dut (.*);
`endif

    always #(PERIOD / 2) TCLK = ~TCLK;

    integer failures = 0;
    integer unknown_outputs = 0;
    integer accesses = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    // TRANSITION LOG
    // Every edge out of reset is logged, and every one must be claimed by an access
    // or by the reset check, so a stray edge or a glitch fails the run.
    localparam int LOG = 8192;
    real    log_time [LOG];
    integer log_signal [LOG];
    logic   log_value [LOG];
    logic   log_claimed [LOG];
    integer log_count = 0;
    string  names [7] = '{"RPRE_N", "WDEN", "WWL_EN", "RWL_EN", "SAE", "RDY", "WPRE_N"};

    task automatic note(input integer signal, input logic value);
        if (RST_N === 1'b1 && (value === 1'b0 || value === 1'b1) && log_count < LOG) begin
            log_time[log_count]    = $realtime;
            log_signal[log_count]  = signal;
            log_value[log_count]   = value;
            log_claimed[log_count] = 1'b0;
            log_count++;
        end
    endtask

    always @(RPRE_N) note(0, RPRE_N);
    always @(WPRE_N) note(6, WPRE_N);
    always @(WDEN)   note(1, WDEN);
    always @(WWL_EN) note(2, WWL_EN);
    always @(RWL_EN) note(3, RWL_EN);
    always @(SAE)    note(4, SAE);
    always @(RDY)    note(5, RDY);

    // Claims the edge of a signal within SLACK after the given time.
    function automatic logic claim(input real at, input integer signal, input logic value);
        for (int i = 0; i < log_count; i++)
            if (!log_claimed[i] && log_signal[i] == signal && log_value[i] === value
                && log_time[i] >= at - 1e-6 && log_time[i] <= at + SLACK * PERIOD) begin
                log_claimed[i] = 1'b1;
                return 1'b1;
            end
        return 1'b0;
    endfunction

    // UNKNOWN OUTPUTS
    // Checked from one count after RST_N first falls, inputs still unknown then.
    logic checking_unknown = 1'b0;
    logic [42:0] seen_unknown = '0;

    always @(negedge TCLK or posedge TCLK) if (checking_unknown) begin
        logic [42:0] outputs;
        outputs = {RPRE_N, WPRE_N, WDEN, WWL_EN, RWL_EN, SAE, RDY, AQ, DQ};
        for (int i = 0; i < 43; i++)
            if ((outputs[i] === 1'bx || outputs[i] === 1'bz) && !seen_unknown[i]) begin
                seen_unknown[i] = 1'b1;
                unknown_outputs++;
                fail($sformatf("output bit %0d of {RPRE_N..DQ} is %b", i, outputs[i]));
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

    // Accesses are recorded here and their edges checked after the run, so no two
    // checks run at once. AQ and DQ are checked half a count before count 2.
    localparam int MAX_ACCESSES = 64;
    real         access_start [MAX_ACCESSES];
    logic        access_write [MAX_ACCESSES];
    logic        access_fast [MAX_ACCESSES];
    real         capture_check = -1.0;
    logic        capture_write;
    logic [3:0]  capture_address;
    logic [15:0] capture_data, capture_data_before;
    string       capture_kind;

    function automatic string kind_name(input integer index);
        return $sformatf("%s %s at %0.1f ns", access_write[index] ? "write" : "read",
                         access_fast[index] ? "fast" : "slow", access_start[index]);
    endfunction

    always @(posedge TCLK) begin
        if (want_first_ready && rdy_seen === 1'b1) begin
            first_ready_edge = $realtime;
            want_first_ready = 1'b0;
        end
        if (RST_N === 1'b1 && rdy_seen === 1'b1 && en_seen === 1'b1) begin
            if (accesses < MAX_ACCESSES) begin
                access_start[accesses] = $realtime;
                access_write[accesses] = we_seen;
                access_fast[accesses]  = speed_seen;
                capture_kind = kind_name(accesses);
            end
            capture_check       = $realtime + 1.5 * PERIOD;
            capture_write       = we_seen;
            capture_address     = a_seen;
            capture_data        = d_seen;
            capture_data_before = DQ;
            accesses++;
            ->accepted;
        end
    end

    always @(negedge TCLK) if (capture_check > 0.0 && $realtime >= capture_check - 1e-6) begin
        capture_check = -1.0;
        if (AQ !== capture_address)
            fail($sformatf("%s: AQ = %h, expected %h", capture_kind, AQ, capture_address));
        if (capture_write && DQ !== capture_data)
            fail($sformatf("%s: DQ = %h, expected %h", capture_kind, DQ, capture_data));
        if (!capture_write && DQ !== capture_data_before)
            fail($sformatf("%s: DQ changed on a read to %h", capture_kind, DQ));
    end

    // ACCESS CHECK
    // Expected edges in counts after the accepting edge, from the table of the design
    // notes, with the sense time taken from the parameters.
    task automatic expect_edge(input integer index, input real at, input integer signal, input logic value);
        if (!claim(access_start[index] + at * PERIOD, signal, value))
            fail($sformatf("%s: %s never went %b at count %0.1f", kind_name(index), names[signal], value, at));
    endtask

    task automatic check_access(input integer index);
        real sense, finish, sense_end, cycle, width;
        // A slow write takes four counts and a slow read six. The windows of a slow read
        // end by count 4, SAE by count 4.5, and its last count is idle.
        sense  = (access_fast[index] ? SAE_FAST_HALVES : SAE_SLOW_HALVES) / 2.0;
        finish = access_fast[index] ? 3.0 : 4.0;
        sense_end = access_fast[index] ? 3.0 : 4.5;
        cycle  = access_fast[index] ? 3.0 : access_write[index] ? 4.0 : 6.0;
        width  = access_fast[index] ? 1.0 : 2.0;

        expect_edge(index, 0.0, 5, 1'b0);
        expect_edge(index, cycle - 1.0, 5, 1'b1);
        if (access_write[index]) begin
            expect_edge(index, 0.0, 6, 1'b1);
            expect_edge(index, finish - 0.5, 6, 1'b0);
            expect_edge(index, 0.5, 1, 1'b1);
            expect_edge(index, finish - 1.0, 1, 1'b0);
            expect_edge(index, 1.0, 2, 1'b1);
            expect_edge(index, finish - 1.5, 2, 1'b0);
        end else begin
            // one count of SAE in fast mode, two in slow mode, ending by count 4.5, and
            // the read precharge off until SAE falls
            sense_end = sense + width < sense_end ? sense + width : sense_end;
            expect_edge(index, 0.0, 0, 1'b1);
            expect_edge(index, 0.5, 3, 1'b1);
            expect_edge(index, sense, 3, 1'b0);
            expect_edge(index, sense, 4, 1'b1);
            expect_edge(index, sense_end, 4, 1'b0);
            expect_edge(index, sense_end, 0, 1'b0);
        end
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
    // While RDY = 0 a request of the opposite kind, address and data is held at the
    // pins, which must be ignored.
    task automatic issue(input logic write, input logic fast, input logic [3:0] address, input logic [15:0] data);
        @(posedge TCLK) #(0.2 * PERIOD);
        request(write, fast, address, data);
        @accepted;
        #(0.2 * PERIOD);
        request(~write, ~fast, ~address, ~data);
        repeat (fast ? 2 : write ? 3 : 5) @(posedge TCLK);
        #(0.2 * PERIOD);
        EN = 1'b0;
    endtask

    task automatic wait_idle;
        while (RDY !== 1'b1) @(posedge TCLK);
        repeat (3) @(posedge TCLK);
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
            if (RPRE_N !== 1'b0 || WPRE_N !== 1'b0 || WDEN !== 1'b0 || WWL_EN !== 1'b0 || RWL_EN !== 1'b0 || SAE !== 1'b0)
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
        if (!claim(release_time + 2.8 * PERIOD, 5, 1'b1))
            fail("RDY did not rise at the third TCLK edge after RST_N was released");
        #(0.2 * PERIOD);
        EN = 1'b0;
        wait_idle();
    endtask

    // Kinds as {write, fast}, in an order that has every kind follow every kind once
    localparam int KINDS = 17;
    int kind_order [KINDS] = '{0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0};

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

        // single accesses with idle counts between and ignored requests while busy
        issue(1'b1, 1'b1, 4'h1, 16'h1234); wait_idle();
        issue(1'b0, 1'b1, 4'h2, 16'h0000); wait_idle();
        issue(1'b1, 1'b0, 4'h4, 16'habcd); wait_idle();
        issue(1'b0, 1'b0, 4'h8, 16'h0000); wait_idle();

        // back to back: each request waits at the pins and is taken at the first RDY edge
        @(posedge TCLK) #(0.2 * PERIOD);
        for (int i = 0; i < KINDS; i++) begin
            logic [3:0] address;
            address = 4'(i * 7 + 3);
            request(kind_order[i][1], kind_order[i][0], address, {4{address ^ 4'h9}});
            @accepted;
            #(0.2 * PERIOD);
        end
        EN = 1'b0;
        wait_idle();
        #(12 * PERIOD);

        for (int i = 0; i < accesses && i < MAX_ACCESSES; i++)
            check_access(i);
        for (int i = 0; i < log_count; i++)
            if (!log_claimed[i])
                fail($sformatf("%s went %b at %0.3f ns outside every expected edge",
                               names[log_signal[i]], log_value[i], log_time[i]));

        if (accesses != 24) fail($sformatf("%0d accesses taken, expected 24", accesses));
        $display("sae_halves = %0d %0d", SAE_FAST_HALVES, SAE_SLOW_HALVES);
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

// Random traffic and reset test of the sequencer inside the real-number model of sram16x16.
`timescale 1ns/1ps

module seq_sim_tb;

    localparam real PERIOD = 1.0;
    localparam real SLACK = 0.05;         // an RDY edge may trail its TCLK edge by this much
    localparam real VDD_FAST = 1.2;
    localparam real VDD_SLOW = 0.9;
    localparam real RAMP_STEP = 0.01;     // V per count, under the 18 mV/ns the model allows

    // Inputs start unknown, RST_N too
    logic        TCLK = 1'b0;
    logic        RST_N, EN, WE, SPEED;
    logic [3:0]  A;
    logic [15:0] D;
    wire  [15:0] Q;
    wire         RDY;
    real         VDD = VDD_FAST, VDDL = 1.2, VSS = 0.0;

    sram16x16_model dut (.*);

    // TCLK rises half a count past every whole ns and can be stopped low
    logic clock_on = 1'b1;

    initial forever begin
        #(PERIOD / 2);
        if (clock_on) TCLK = 1'b1;
        #(PERIOD / 2);
        TCLK = 1'b0;
    end

    // RESULTS
    integer failures = 0;
    integer bits_checked = 0;
    integer unknown_outputs = 0;
    integer accesses = 0, reads = 0, writes = 0, slow_accesses = 0;
    integer held_requests = 0;            // edges with EN = 1 while RDY = 0

    task automatic fail(input string message);
        failures++;
        if (failures <= 40) $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    // RANDOM STIMULUS
    integer seed = 1;

    function automatic int pick(input int n);
        return $unsigned($random(seed)) % n;
    endfunction

    // UNKNOWN OUTPUTS
    // Every sequencer output bit is checked at both TCLK edges from one count into the
    // first reset to the end, and counted once if it is ever X or Z. Q is left out: it is
    // the SA's output latch, unknown until the first read, so it is checked for X only
    // after that.
    logic        checking_unknown = 1'b0;
    logic [26:0] seen_unknown = '0;
    logic        read_done = 1'b0;
    logic        q_unknown_seen = 1'b0;
    string       output_names [27];

    initial begin
        for (int i = 0; i < 16; i++) output_names[i] = $sformatf("DQ[%0d]", i);
        for (int i = 0; i < 4; i++) output_names[16 + i] = $sformatf("AQ[%0d]", i);
        output_names[20] = "SAE";
        output_names[21] = "RWL_EN";
        output_names[22] = "WWL_EN";
        output_names[23] = "WDEN";
        output_names[24] = "WPRE_N";
        output_names[25] = "RPRE_N";
        output_names[26] = "RDY";
    end

    always @(posedge TCLK or negedge TCLK) if (checking_unknown) begin
        logic [26:0] outputs;
        outputs = {RDY, dut.sequencer.RPRE_N, dut.sequencer.WPRE_N, dut.sequencer.WDEN, dut.sequencer.WWL_EN,
                   dut.sequencer.RWL_EN, dut.sequencer.SAE, dut.sequencer.AQ, dut.sequencer.DQ};
        for (int i = 0; i < 27; i++)
            if ((outputs[i] === 1'bx || outputs[i] === 1'bz) && !seen_unknown[i]) begin
                seen_unknown[i] = 1'b1;
                unknown_outputs++;
                $display("UNKNOWN %0.3f ns: %s is %b", $realtime, output_names[i], outputs[i]);
            end
        if (read_done && !q_unknown_seen && ^Q === 1'bx) begin
            q_unknown_seen = 1'b1;
            fail($sformatf("Q is %b after the first read", Q));
        end
    end

    // RDY EDGES
    // Falls in reset are not counted, so every counted fall belongs to one access.
    real    rdy_fall = -1.0, rdy_rise = -1.0;
    integer rdy_falls = 0;

    always @(negedge RDY) if (RST_N === 1'b1) begin
        rdy_fall = $realtime;
        rdy_falls++;
    end

    always @(posedge RDY) rdy_rise = $realtime;

    // SCOREBOARD
    // Q is checked at the edge that can take the next request, where the read is complete
    // and no later read can have moved it yet. A write must leave Q as it was.
    logic [15:0] expected [16];
    logic [15:0] last_read;               // the word Q must hold until the next read
    logic [15:0] last_data = '0;          // the word DQ must hold, cleared by reset
    event        access_done;
    logic        check_write;
    logic [3:0]  check_address;
    logic [15:0] check_word;
    real         check_time;
    string       check_kind;

    always @(access_done) begin
        #(check_time - $realtime);
        if (check_write) begin
            if (read_done && Q !== last_read)
                fail($sformatf("%s: Q moved from %h to %h", check_kind, last_read, Q));
        end else begin
            logic [15:0] wrong;
            wrong = '0;
            for (int i = 0; i < 16; i++) begin
                bits_checked++;
                if (Q[i] !== check_word[i]) wrong[i] = 1'b1;
            end
            if (wrong != '0)
                fail($sformatf("%s: Q = %h, expected %h (bits %h wrong)", check_kind, Q, check_word, wrong));
            last_read = Q;
            read_done = 1'b1;
        end
    end

    // STIMULUS
    task automatic settle;
        #(0.3 * PERIOD);
    endtask

    task automatic idle_pins;
        EN = 1'b0; WE = 1'bx; SPEED = 1'bx; A = 'x; D = 'x;
    endtask

    task automatic request(input logic write, input logic fast, input logic [3:0] address,
                           input logic [15:0] data);
        EN = 1'b1; WE = write; SPEED = fast; A = address;
        D = write ? data : 'x;            // D is taken on writes only
    endtask

    // One access, called 0.3 count after a TCLK rise with RDY = 1 at the next rise, which
    // takes the request. While RDY = 0 another request may be held at the pins, and it must
    // be ignored. Returns 0.3 count after the last edge with RDY = 0, pins idle.
    task automatic access(input logic write, input logic fast, input logic [3:0] address,
                          input logic [15:0] data, input logic hold_other);
        int     counts, falls_before;
        real    accepted;
        string  kind, what;
        what = "read";
        if (write) what = "write";
        counts = fast ? 3 : write ? 4 : 6;
        kind = $sformatf("%s %s of word %0d", fast ? "fast" : "slow", what, address);

        request(write, fast, address, data);
        @(negedge TCLK);
        if (RDY !== 1'b1) fail($sformatf("%s: RDY is %b before its accepting edge", kind, RDY));
        falls_before = rdy_falls;
        @(posedge TCLK);
        accepted = $realtime;
        kind = $sformatf("%s at %0.1f ns", kind, accepted);
        accesses++;
        if (write) writes++; else reads++;
        if (!fast) slow_accesses++;
        if (write) begin
            expected[address] = data;
            last_data = data;
        end

        settle();
        if (hold_other) begin
            request(pick(2), pick(2), pick(16), pick(65536));
            held_requests += counts - 1;
        end else
            idle_pins();

        // AQ and DQ half a count before count 2
        #(1.2 * PERIOD);
        if (dut.sequencer.AQ !== address)
            fail($sformatf("%s: AQ = %h", kind, dut.sequencer.AQ));
        if (dut.sequencer.DQ !== last_data)
            fail($sformatf("%s: DQ = %h, expected %h", kind, dut.sequencer.DQ, last_data));

        repeat (counts - 2) @(posedge TCLK);
        settle();
        idle_pins();

        // RDY low from the accepting edge to one count before the next
        if (RDY !== 1'b1 || rdy_falls != falls_before + 1 || distance(rdy_fall, accepted) > SLACK
            || distance(rdy_rise - rdy_fall, counts - 1.0) > SLACK)
            fail($sformatf("%s: RDY %b, %0d falls, low from %0.3f to %0.3f ns, expected %0d counts",
                           kind, RDY, rdy_falls - falls_before, rdy_fall, rdy_rise, counts - 1));

        check_write   = write;
        check_address = address;
        check_word    = expected[address];
        check_time    = accepted + counts * PERIOD;
        check_kind    = kind;
        ->access_done;
    endtask

    // Random kind, word, data, held request and idle gap. Reads of words never written
    // are left out, so every read has an expected word.
    task automatic random_access(input logic slow_only);
        logic write, fast;
        logic [3:0] address;
        address = pick(16);
        write = pick(100) < 45 || expected[address] === 'x;
        fast  = slow_only ? 1'b0 : pick(2);
        access(write, fast, address, pick(65536), pick(2));
        if (pick(100) < 40) begin
            repeat (1 + pick(5)) @(posedge TCLK);
            settle();
        end
    endtask

    task automatic traffic(input int count, input logic slow_only);
        repeat (count) random_access(slow_only);
    endtask

    // Resets with every input unknown, releases, and leaves the pins 0.3 count after the
    // second rise past the release. RDY must be 0 and precharge on throughout the reset.
    task automatic reset;
        drive_unknown();
        RST_N = 1'b0;
        last_data = '0;
        repeat (4) begin
            @(negedge TCLK);
            if (RDY !== 1'b0 || dut.sequencer.RPRE_N !== 1'b0 || dut.sequencer.WPRE_N !== 1'b0
                || dut.sequencer.WDEN !== 1'b0
                || dut.sequencer.WWL_EN !== 1'b0 || dut.sequencer.RWL_EN !== 1'b0 || dut.sequencer.SAE !== 1'b0)
                fail($sformatf("controls not idle in reset: RDY %b RPRE_N %b WPRE_N %b WDEN %b WWL_EN %b RWL_EN %b SAE %b",
                               RDY, dut.sequencer.RPRE_N, dut.sequencer.WPRE_N, dut.sequencer.WDEN, dut.sequencer.WWL_EN,
                               dut.sequencer.RWL_EN, dut.sequencer.SAE));
        end
        @(posedge TCLK) settle();
        RST_N = 1'b1;
        repeat (2) @(posedge TCLK);
        settle();
    endtask

    task automatic drive_unknown;
        EN = 1'bx; WE = 1'bx; SPEED = 1'bx; A = 'x; D = 'x;
    endtask

    // After the reset a request is set before the third rise past the release, where RDY
    // rises, so that rise ignores it and the fourth takes it.
    task automatic first_access(input logic write, input logic fast, input logic [3:0] address,
                                input logic [15:0] data);
        real third;
        request(write, fast, address, data);
        @(posedge TCLK);
        third = $realtime;
        held_requests++;
        settle();
        if (RDY !== 1'b1 || distance(rdy_rise, third) > SLACK)
            fail($sformatf("RDY %b, rose at %0.3f ns, not at the third rise past the release at %0.3f ns",
                           RDY, rdy_rise, third));
        access(write, fast, address, data, 1'b0);
    endtask

    // Stops TCLK low with RDY = 1, moves VDD at RAMP_STEP per count, and starts TCLK again.
    // The model counts a move with TCLK running or while RDY = 0 as misuse.
    task automatic ramp_vdd(input real target);
        clock_on = 1'b0;
        #(2 * PERIOD);
        while (distance(VDD, target) > 1e-6) begin
            VDD = distance(VDD, target) < RAMP_STEP ? target : VDD + (target > VDD ? RAMP_STEP : -RAMP_STEP);
            #(PERIOD);
        end
        #(2 * PERIOD);
        clock_on = 1'b1;
        @(posedge TCLK) settle();
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        for (int i = 0; i < 16; i++) expected[i] = 'x;

        // RESET FROM UNKNOWN
        #(2.2 * PERIOD);
        RST_N = 1'b0;
        #(PERIOD);
        checking_unknown = 1'b1;
        reset();

        // FILL
        // Every word is written once, in a shuffled order, before any read. The first
        // write waits at the pins from before RDY rises.
        first_access(1'b1, pick(2), 4'h3, pick(65536));
        for (int i = 1; i < 16; i++)
            access(1'b1, pick(2), 4'(i * 7 + 3), pick(65536), pick(2));

        // MIXED MODES AT 1.2 V
        traffic(300, 1'b0);

        // SLOW MODE AT 0.9 V
        // The last access before the ramp is slow, as the model requires below 1.08 V.
        access(1'b0, 1'b0, pick(16), 16'h0000, 1'b1);
        ramp_vdd(VDD_SLOW);
        traffic(100, 1'b1);
        ramp_vdd(VDD_FAST);

        // RESET IN TRAFFIC
        // The array and Q keep their contents through a reset, and DQ is cleared.
        reset();
        first_access(1'b0, 1'b1, pick(16), 16'h0000);

        // MIXED MODES AGAIN
        traffic(200, 1'b0);
        #(10 * PERIOD);

        // MODEL COUNTERS
        failures += dut.misuse_count;
        if (dut.ignored_requests != held_requests)
            fail($sformatf("the model ignored %0d requests, %0d were held while RDY = 0",
                           dut.ignored_requests, held_requests));
        if (rdy_falls != accesses)
            fail($sformatf("RDY fell %0d times in %0d accesses", rdy_falls, accesses));
        if (reads * 16 != bits_checked)
            fail($sformatf("%0d reads but %0d bits checked", reads, bits_checked));

        $display("accesses = %0d", accesses);
        $display("reads = %0d", reads);
        $display("writes = %0d", writes);
        $display("slow_accesses = %0d", slow_accesses);
        $display("held_requests = %0d", held_requests);
        $display("misuse = %0d", dut.misuse_count);
        $display("failures = %0d", failures);
        $display("bits_checked = %0d", bits_checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("seq_sim_tb finished");
        $finish;
    end

    initial begin
        #(20000 * PERIOD);
        $display("seq_sim_tb timed out");
        $finish;
    end

endmodule

// Read access of the real-number model, with the schedule of the whole-macro read deck.
`timescale 1ns/1ps

module model_read_tb;

    localparam real PERIOD = 1.0;
    localparam real FIRST_EDGE = 6.0;

    logic        TCLK = 1'b0;
    logic        RST_N = 1'b0, EN = 1'b0, WE = 1'b1, SPEED;
    logic [3:0]  A = 4'h5;
    logic [15:0] D = 16'h5555;
    wire  [15:0] Q;
    wire         RDY;
    real         VDD, VDDL = 1.2, VSS = 0.0;

    sram16x16_model dut (.*);

    // TCLK rises on every whole nanosecond, as the deck's squared sine does
    initial begin
        #(PERIOD);
        forever begin
            TCLK = 1'b1;
            #(PERIOD / 2) TCLK = 1'b0;
            #(PERIOD / 2);
        end
    end

    // SCHEDULE
    // Two writes of words that differ in every address and data bit, then three reads;
    // the second and third reads flip every Q bit. Requests are set 0.75 ns before their
    // accepting edge and dropped 0.25 ns after it.
    real    read_counts, write_counts, worst;
    integer fast, reads_timed = 0, failures = 0;
    logic [3:0]  addresses [5] = '{4'h5, 4'ha, 4'h5, 4'ha, 4'h5};
    logic [15:0] expected  [5] = '{16'h5555, 16'haaaa, 16'h5555, 16'haaaa, 16'h5555};

    task automatic access(input real edge_time, input logic write, input int index);
        #(edge_time - 0.75 - $realtime);
        EN = 1'b1; WE = write; A = addresses[index]; D = expected[index];
        #1.0;
        EN = 1'b0;
    endtask

    // The word is taken half a count after the read's last count, as the deck's post step
    // does, and the read's access is the model's time from its accepting edge to Q.
    task automatic check(input int k, input real at);
        #(at - $realtime);
        if (Q !== expected[k]) begin
            failures++;
            $display("FAIL read %0d of word %0d gave %h, expected %h", k - 2, addresses[k], Q, expected[k]);
        end
        if (k > 2) begin
            worst = reads_timed == 0 || dut.last_access_ns > worst ? dut.last_access_ns : worst;
            reads_timed++;
        end
    endtask

    // WAVEFORMS
    string vcd_file;

    initial if ($value$plusargs("vcd=%s", vcd_file)) begin
        $dumpfile(vcd_file);
        $dumpvars(1, TCLK, RST_N, EN, WE, SPEED, A, D, Q, RDY);
        $dumpvars(1, dut.rpre_n, dut.wpre_n, dut.wden, dut.wwl_en, dut.rwl_en, dut.sae, dut.dout);
    end

    initial begin
        if (!$value$plusargs("speed=%d", fast)) fast = 1;
        SPEED = fast[0];
        VDD = fast ? 1.2 : 0.9;
        void'($value$plusargs("vdd=%f", VDD));
        void'($value$plusargs("vddl=%f", VDDL));
        read_counts  = fast ? 3.0 : 6.0;
        write_counts = fast ? 3.0 : 4.0;

        #2.35 RST_N = 1'b1;
        access(FIRST_EDGE, 1'b1, 0);
        access(FIRST_EDGE + write_counts, 1'b1, 1);
        for (int k = 2; k < 5; k++) begin
            access(FIRST_EDGE + 2 * write_counts + (k - 2) * read_counts, 1'b0, k);
            fork
                check(k, FIRST_EDGE + 2 * write_counts + (k - 1) * read_counts + 0.5);
            join_none
        end
        #(read_counts + 1.0);

        $display("t_access_ns = %0.4f", worst);
        $display("split_mv = %0.1f", dut.last_split_mv);
        $display("misuse = %0d", dut.misuse_count);
        $display("failures = %0d", failures);
        if (failures != 0 || dut.misuse_count != 0) $fatal(1, "model read failed");
        $finish;
    end

endmodule

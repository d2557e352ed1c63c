// Access sequencer of sram16x16, counting a gated 1 GHz TCLK on the logic rail.
module sram_seq #(
    parameter int SAE_FAST_HALVES = 2,     // sense enable in fast mode, in half counts (2 to 4)
    parameter int SAE_SLOW_HALVES = 5      // sense enable in slow mode, in half counts (3 to 6)
) (
    input  logic        TCLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        WE,
    input  logic        SPEED,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic        PRE_N,
    output logic        WDEN,
    output logic        WWL_EN,
    output logic        RWL_EN,
    output logic        SAE,
    output logic [3:0]  AQ,
    output logic [15:0] DQ,
    output logic        RDY
);

    if (SAE_FAST_HALVES < 2 || SAE_FAST_HALVES > 4) begin : g_fast_range
        $error("SAE_FAST_HALVES must be 2, 3 or 4");
    end
    if (SAE_SLOW_HALVES < 3 || SAE_SLOW_HALVES > 6) begin : g_slow_range
        $error("SAE_SLOW_HALVES must be 3, 4, 5 or 6");
    end

    // CLOCK GATES
    logic clock_chain_gated, clock_chain;
    logic clock_address_gated, clock_address, clock_data_gated, clock_data;
    logic enable_chain, enable_address, enable_data, request_write;
    logic ready, ready_next, reset_n, sense_last, request_late, sync_n;
    logic [1:0] sync;

    // The chain gate stays open for one edge after RDY returns while sense_last is
    // high, because SAE then ends on the count at which the next request is taken.
    // The address gate also runs while the synchroniser on its clock is in reset.
    assign enable_chain  = ~ready | EN | sense_last;
    assign request_write = EN & WE;
    sg13g2_inv_1  sync_invert    (.Y(sync_n), .A(sync[1]));
    sg13g2_a21o_1 address_enable (.X(enable_address), .A1(EN), .A2(ready), .B1(sync_n));
    sg13g2_and2_1 data_enable    (.X(enable_data), .A(request_write), .B(ready));

    sg13g2_lgcp_1 gate_chain     (.GCLK(clock_chain_gated), .CLK(TCLK), .GATE(enable_chain));
    sg13g2_buf_4  chain_buffer   (.X(clock_chain), .A(clock_chain_gated));
    sg13g2_lgcp_1 gate_address   (.GCLK(clock_address_gated), .CLK(TCLK), .GATE(enable_address));
    sg13g2_buf_4  address_buffer (.X(clock_address), .A(clock_address_gated));
    sg13g2_lgcp_1 gate_data      (.GCLK(clock_data_gated), .CLK(TCLK), .GATE(enable_data));
    sg13g2_buf_4  data_buffer    (.X(clock_data), .A(clock_data_gated));

    // INPUT HOLD DELAYS
    // The captures run on gated clocks that trail TCLK, so each data pin is held back
    // to keep the pin hold requirement small enough for a driver flop on TCLK. EN is
    // held back on its way into count_0 and ready but not into the clock gates.
    logic [3:0]  address_late;
    logic [15:0] data_late;
    logic        write_late, speed_late;

    for (genvar i = 0; i < 4; i++) begin : g_address_delay
        sg13g2_dlygate4sd2_1 delay (.X(address_late[i]), .A(A[i]));
    end
    for (genvar i = 0; i < 16; i++) begin : g_data_delay
        sg13g2_dlygate4sd2_1 delay (.X(data_late[i]), .A(D[i]));
    end
    sg13g2_dlygate4sd1_1 request_delay (.X(request_late), .A(EN));
    sg13g2_dlygate4sd1_1 write_delay (.X(write_late), .A(WE));
    sg13g2_dlygate4sd1_1 speed_delay (.X(speed_late), .A(SPEED));

    // RESET SYNCHRONISER
    always_ff @(posedge clock_address or negedge RST_N)
        if (!RST_N) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    sg13g2_buf_8 reset_buffer (.X(reset_n), .A(sync[1]));

    // REQUEST CAPTURE
    // The flags that meet half_0 at an output gate are flops of their own, so they
    // settle half a count before half_0 rises, and so is read_slow, which feeds the
    // ready path. The rest are decoded from write and fast.
    localparam bit FAST_SHORT = SAE_FAST_HALVES == 2;    // RWL_EN only from 0.5 to 1
    logic write, fast, slow, write_slow, read_slow, read_line_long, read_line_short;

    assign slow       = ~fast;
    assign write_slow = write & ~fast;

    always_ff @(posedge clock_address or negedge reset_n)
        if (!reset_n) begin
            AQ              <= '0;
            write           <= 1'b0;
            fast            <= 1'b0;
            read_slow       <= 1'b0;
            read_line_long  <= 1'b0;
            read_line_short <= 1'b0;
        end else begin
            AQ              <= address_late;
            write           <=  write_late;
            fast            <=  speed_late;
            read_slow       <= ~write_late & ~speed_late;
            read_line_long  <= ~write_late & ~(speed_late & FAST_SHORT);
            read_line_short <= ~write_late &   speed_late & FAST_SHORT;
        end

    always_ff @(posedge clock_data or negedge reset_n)
        if (!reset_n) DQ <= '0;
        else          DQ <= data_late;

    // WINDOW FLAGS
    // Each flag selects one tap into an output window for the registered request.
    // They change only at the accepting edge, where every tap they meet is low.
    logic precharge_1, precharge_1h, precharge_2, precharge_2h;
    logic read_line_1, read_line_1h, read_line_2;
    logic sense_1, sense_1h, sense_2, sense_2h;
    int   sense_halves, precharge_halves;

    always_comb begin
        sense_halves     = fast ? SAE_FAST_HALVES : SAE_SLOW_HALVES;
        precharge_halves = write ? (fast ? 5 : 7) : sense_halves + 1;

        precharge_1  = precharge_halves >= 4;
        precharge_1h = precharge_halves >= 5;
        precharge_2  = precharge_halves >= 6;
        precharge_2h = precharge_halves >= 7;

        read_line_1  = !write && sense_halves >= 4;
        read_line_1h = !write && sense_halves >= 5;
        read_line_2  = !write && sense_halves >= 6;

        // SAE is one count wide in fast mode and two in slow mode, where the latch at
        // 0.9 V regenerates slowly, and it ends by count 4.5 in slow mode
        sense_1  = !write && sense_halves == 2;
        sense_1h = !write && sense_halves == 3;
        sense_2  = !write && !fast && (sense_halves == 3 || sense_halves == 4);
        sense_2h = !write && !fast && sense_halves >= 3 && sense_halves <= 5;
    end

    // COUNT CHAIN
    // count_k is high over count k of an access and half_k, a latch open while the
    // chain clock is low, repeats it half a count later. count_2 runs in slow mode
    // only. sense_last covers count 3 of a slow read whose sense enable lasts past
    // count 3, and count 2 of a fast read that senses at 2. sense_slow covers count 3
    // of a slow read that senses at 2.5 or 3 and half_last repeats it half a count
    // later. It is a flop of its own because in fast mode sense_last can stay high up to
    // the next accepting edge, where the mode flags change. ready rises one count
    // before the next accepting edge, and also at the first chain edge after reset,
    // when no count is high. In slow mode a write takes four counts and a read six, so
    // ready stays low while hold_slow is high: over count 1 of a write and counts 1 to 3
    // of a read.
    logic count_0, count_1, count_2, hold_slow, sense_last_next, sense_slow, ready_count, request_late_n;
    logic half_0, half_1, half_2, half_last;

    assign sense_last_next = ~write & (fast ? SAE_FAST_HALVES == 4 & count_1
                                            : SAE_SLOW_HALVES >= 4 & count_2);

    always_ff @(posedge clock_chain or negedge reset_n)
        if (!reset_n) begin
            count_0    <= 1'b0;
            count_2    <= 1'b0;
            hold_slow  <= 1'b0;
            sense_last <= 1'b0;
            sense_slow <= 1'b0;
        end else begin
            count_0    <= request_late & ready;
            count_2    <= count_1 & slow;
            hold_slow  <= slow & count_0 | read_slow & (count_1 | count_2);
            sense_last <= sense_last_next;
            sense_slow <= SAE_SLOW_HALVES >= 5 & read_slow & count_2;
        end

    // count_1 drives SAE in fast mode and the ready gate, the two paths that set the
    // read access and the setup slack of ready, so it is a strong flop too
    sg13g2_dfrbpq_2 count_1_flop     (.Q(count_1), .CLK(clock_chain), .D(count_0), .RESET_B(reset_n));

    // ready drives the three gate enables, so it is a strong flop with one gate in front
    // hold_slow is a flop of its own so that the mode and kind flags, which change at the
    // accepting edge, meet ready through one gate less
    sg13g2_nor2_1   ready_count_gate (.Y(ready_count), .A(count_0), .B(hold_slow));
    sg13g2_inv_1    request_invert   (.Y(request_late_n), .A(request_late));
    sg13g2_mux2_1   ready_select     (.X(ready_next), .A0(ready_count), .A1(request_late_n), .S(ready));
    sg13g2_dfrbpq_2 ready_flop       (.Q(ready), .CLK(clock_chain), .D(ready_next), .RESET_B(reset_n));

    sg13g2_dllrq_1 half_0_latch (.Q(half_0), .D(count_0), .GATE_N(clock_chain), .RESET_B(reset_n));
    sg13g2_dllrq_1 half_1_latch (.Q(half_1), .D(count_1), .GATE_N(clock_chain), .RESET_B(reset_n));
    sg13g2_dllrq_1 half_2_latch (.Q(half_2), .D(count_2), .GATE_N(clock_chain), .RESET_B(reset_n));
    sg13g2_dllrq_1 half_last_latch (.Q(half_last), .D(sense_slow), .GATE_N(clock_chain), .RESET_B(reset_n));

    // OUTPUTS
    // Instantiated so that synthesis keeps a positive gate network for each output.
    // Counts change on TCLK rises and halves on falls, and every window is an OR of
    // taps that overlap by half a count, so at every edge either one tap of a window
    // moves or the tap covering the edge holds the output.
    logic precharge_first_n, precharge_middle_n, precharge_last_n;
    logic read_line_start, read_line_first_n, read_line_middle_n, read_line_last_n;
    logic sense_middle_n, sense_late_n, sense_end_n;
    logic write_enable_early_n, write_enable_late_n, write_line_hold, write_line_n;

    sg13g2_nor2_1   precharge_first  (.Y(precharge_first_n), .A(count_0), .B(half_0));
    sg13g2_a22oi_1  precharge_middle (.Y(precharge_middle_n), .A1(count_1), .A2(precharge_1),
                                      .B1(half_1), .B2(precharge_1h));
    sg13g2_a22oi_1  precharge_last   (.Y(precharge_last_n), .A1(count_2), .A2(precharge_2),
                                      .B1(half_2), .B2(precharge_2h));
    sg13g2_nand3_1  precharge_gate   (.Y(PRE_N), .A(precharge_first_n), .B(precharge_middle_n),
                                      .C(precharge_last_n));

    sg13g2_a21o_1   read_line_open   (.X(read_line_start), .A1(count_0), .A2(read_line_short),
                                      .B1(read_line_long));
    sg13g2_nand2_1  read_line_first  (.Y(read_line_first_n), .A(half_0), .B(read_line_start));
    sg13g2_a22oi_1  read_line_middle (.Y(read_line_middle_n), .A1(count_1), .A2(read_line_1),
                                      .B1(half_1), .B2(read_line_1h));
    sg13g2_nand2_1  read_line_last   (.Y(read_line_last_n), .A(count_2), .B(read_line_2));
    sg13g2_nand3_1  read_line_gate   (.Y(RWL_EN), .A(read_line_first_n), .B(read_line_middle_n),
                                      .C(read_line_last_n));

    sg13g2_a22oi_1  sense_middle     (.Y(sense_middle_n), .A1(count_1), .A2(sense_1),
                                      .B1(half_1), .B2(sense_1h));
    sg13g2_a22oi_1  sense_late       (.Y(sense_late_n), .A1(count_2), .A2(sense_2),
                                      .B1(half_2), .B2(sense_2h));
    sg13g2_nor2_1   sense_end        (.Y(sense_end_n), .A(sense_last), .B(half_last));
    sg13g2_nand3_1  sense_gate       (.Y(SAE), .A(sense_middle_n), .B(sense_late_n), .C(sense_end_n));

    sg13g2_o21ai_1  write_enable_early (.Y(write_enable_early_n), .A1(half_0), .A2(count_1), .B1(write));
    sg13g2_o21ai_1  write_enable_late  (.Y(write_enable_late_n), .A1(half_1), .A2(count_2), .B1(write_slow));
    sg13g2_nand2_1  write_enable_gate  (.Y(WDEN), .A(write_enable_early_n), .B(write_enable_late_n));

    sg13g2_a21o_1   write_line_open   (.X(write_line_hold), .A1(half_0), .A2(write), .B1(write_slow));
    sg13g2_a22oi_1  write_line_gate   (.Y(write_line_n), .A1(count_1), .A2(write_line_hold),
                                       .B1(half_1), .B2(write_slow));
    sg13g2_inv_1    write_line_invert (.Y(WWL_EN), .A(write_line_n));

    assign RDY = ready;

endmodule

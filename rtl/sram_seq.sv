// Access sequencer of sram16x16, counting a gated 1 GHz TCLK on the logic rail.
module sram_seq #(
    parameter int SAE_FAST_HALVES = 2,     // sense enable in fast mode, in half counts (2 or 3)
    parameter int SAE_SLOW_HALVES = 5      // sense enable in slow mode, in half counts (3 to 6)
) (
    input  logic        TCLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        WE,
    input  logic        SPEED,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic        RPRE_N,
    output logic        WPRE_N,
    output logic        WDEN,
    output logic        WWL_EN,
    output logic        RWL_EN,
    output logic        SAE,
    output logic [3:0]  AQ,
    output logic [15:0] DQ,
    output logic        RDY
);

    // A fast read sensing at count 2 would hold the read precharge off into the next
    // accepting edge, leaving the read lines no precharge between two reads
    if (SAE_FAST_HALVES < 2 || SAE_FAST_HALVES > 3) begin : g_fast_range
        $error("SAE_FAST_HALVES must be 2 or 3");
    end
    if (SAE_SLOW_HALVES < 3 || SAE_SLOW_HALVES > 6) begin : g_slow_range
        $error("SAE_SLOW_HALVES must be 3, 4, 5 or 6");
    end

    // CLOCK GATES
    logic clock_chain_gated, clock_chain;
    logic clock_address_gated, clock_address, clock_data_gated, clock_data;
    logic enable_chain, enable_address, enable_data, write_start_late;
    logic ready, ready_copy, ready_next, reset_n, sense_last, request_late;
    logic [1:0] sync;

    // Only the chain gate takes TCLK, so an idle TCLK reaches one gate. The address
    // and data gates sit behind it and see a clock only while the chain runs, which
    // covers every accepting edge. The chain also runs through reset, where ready is
    // low, so the synchroniser's gate behind it does too. The second-level enables take
    // EN through a buffer and WE through a delay cell, or they fail their hold check
    // against the chain gate's output.
    logic request_gate;

    assign enable_chain  = ~ready | EN;
    sg13g2_buf_1  request_buffer (.X(request_gate), .A(EN));
    sg13g2_and2_1 address_enable (.X(enable_address), .A(request_gate), .B(ready_copy));
    sg13g2_and3_1 data_enable    (.X(enable_data), .A(request_gate), .B(ready_copy), .C(write_start_late));

    sg13g2_lgcp_1 gate_chain     (.GCLK(clock_chain_gated), .CLK(TCLK), .GATE(enable_chain));
    sg13g2_buf_4  chain_buffer   (.X(clock_chain), .A(clock_chain_gated));   // the flow splits it into sg13g2_buf_4 copies
    sg13g2_lgcp_1 gate_address   (.GCLK(clock_address_gated), .CLK(clock_chain_gated), .GATE(enable_address));
    sg13g2_buf_4  address_buffer (.X(clock_address), .A(clock_address_gated));
    sg13g2_lgcp_1 gate_data      (.GCLK(clock_data_gated), .CLK(clock_chain_gated), .GATE(enable_data));
    sg13g2_buf_4  data_buffer    (.X(clock_data), .A(clock_data_gated));

    // hold_slow, sense_last, half_last and the reset synchroniser share a gate behind the
    // chain gate, so that a fast access clocks none of them. It runs from count 1 to the
    // last slow count, and in reset until the synchroniser is full. Its output is not
    // buffered, or the synchroniser's release into the chain fails its recovery check.
    logic clock_slow, enable_slow, reset_pending, slow_0, hold_slow;

    sg13g2_inv_1  reset_enable   (.Y(reset_pending), .A(sync[1]));
    sg13g2_or3_1  slow_enable    (.X(enable_slow), .A(slow_0), .B(hold_slow), .C(reset_pending));
    sg13g2_lgcp_1 gate_slow      (.GCLK(clock_slow), .CLK(clock_chain_gated), .GATE(enable_slow));

    // INPUT HOLD DELAYS
    // The captures run on gated clocks that trail TCLK, so each data pin is held back
    // to keep the pin hold requirement small enough for a driver flop on TCLK. The
    // address clock trails by two gates, so WE and SPEED take two buffers more.
    logic [3:0]  address_late;
    logic [15:0] data_late;
    logic        write_late, speed_late;

    for (genvar i = 0; i < 4; i++) begin : g_address_delay
        sg13g2_dlygate4sd3_1 delay (.X(address_late[i]), .A(A[i]));
    end
    for (genvar i = 0; i < 16; i++) begin : g_data_delay
        sg13g2_dlygate4sd3_1 delay (.X(data_late[i]), .A(D[i]));
    end
    sg13g2_dlygate4sd1_1 request_delay (.X(request_late), .A(EN));

    logic [1:0] write_delayed, speed_delayed;

    sg13g2_dlygate4sd2_1 write_delay  (.X(write_delayed[0]), .A(WE));
    sg13g2_buf_1         write_hold_0 (.X(write_delayed[1]), .A(write_delayed[0]));
    sg13g2_buf_1         write_hold_1 (.X(write_late), .A(write_delayed[1]));
    sg13g2_dlygate4sd2_1 speed_delay  (.X(speed_delayed[0]), .A(SPEED));
    sg13g2_buf_1         speed_hold_0 (.X(speed_delayed[1]), .A(speed_delayed[0]));
    sg13g2_buf_1         speed_hold_1 (.X(speed_late), .A(speed_delayed[1]));

    // RESET SYNCHRONISER
    // The second flop is a strong one so that the release reaches the chain in time
    sg13g2_dfrbpq_1 sync_0_flop (.Q(sync[0]), .CLK(clock_slow), .D(1'b1), .RESET_B(RST_N));
    sg13g2_dfrbpq_2 sync_1_flop (.Q(sync[1]), .CLK(clock_slow), .D(sync[0]), .RESET_B(RST_N));

    sg13g2_buf_8 reset_buffer (.X(reset_n), .A(sync[1]));

    // REQUEST CAPTURE
    // The mode flops are on the address clock, which trails the chain clock by a gate,
    // so no flag meets a tap that moves before count 1. read, read_slow and
    // read_line_long are flops of their own to keep write and fast within the fanout
    // limit. The rest are decoded from write and fast.
    localparam bit FAST_SHORT = SAE_FAST_HALVES == 2;    // RWL_EN only from 0.5 to 1
    logic write, read, fast, slow, write_slow, read_slow, read_line_long;

    assign slow       = ~fast;
    assign write_slow = write & ~fast;

    always_ff @(posedge clock_address or negedge reset_n)
        if (!reset_n) begin
            AQ              <= '0;
            write           <= 1'b0;
            read            <= 1'b0;
            fast            <= 1'b0;
            read_slow       <= 1'b0;
            read_line_long  <= 1'b0;
        end else begin
            AQ              <= address_late;
            write           <=  write_late;
            read            <= ~write_late;
            fast            <=  speed_late;
            read_slow       <= ~write_late & ~speed_late;
            read_line_long  <= ~write_late & ~(speed_late & FAST_SHORT);
        end

    always_ff @(posedge clock_data or negedge reset_n)
        if (!reset_n) DQ <= '0;
        else          DQ <= data_late;

    // WINDOW FLAGS
    // Each flag selects one tap into an output window for the registered request.
    // They change only at the accepting edge, where every tap they meet is low.
    logic read_precharge_1h;
    logic read_line_1, read_line_1h, read_line_2;
    logic sense_1, sense_1h, sense_2, sense_2h;
    int   sense_halves;

    // the read precharge stays off until SAE falls, past count 2 unless a fast read
    // senses at count 1
    assign read_precharge_1h = FAST_SHORT ? read_slow : read;

    always_comb begin
        sense_halves = fast ? SAE_FAST_HALVES : SAE_SLOW_HALVES;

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
    // chain clock is low, repeats it half a count later. Count 0 is held by read_0 or
    // write_0 after the kind of request, and repeated by half_read_0 or half_write_0,
    // so no output needs a flag before count 1. slow_0 marks count 0 of a slow access.
    // count_2 runs in slow mode only. sense_last covers count 3 of a slow read whose
    // sense enable lasts past count 3, and half_last repeats it half a count later when
    // the read senses at 2.5 or 3. ready rises one count before the next accepting edge,
    // and also at the first chain edge after reset, when no count is high. In slow mode
    // a write takes four counts and a read six, so ready stays low while hold_slow is
    // high: over count 1 of a write and counts 1 to 3 of a read.
    logic count_1, count_2, read_0, write_0, sense_slow, ready_count, request_late_n;
    logic half_read_0, half_write_0, half_1, half_2, half_last;

    // One gate in front of each count 0 flop, or the pin setup grows by a gate delay.
    // They take WE and SPEED through shorter delay cells of their own than the mode
    // flops on the later address clock, inverted ahead of the delay where needed.
    logic read_start, write_start, slow_start, write_n, speed_n;
    logic write_late_n, speed_late_n;

    sg13g2_dlygate4sd1_1 write_start_delay (.X(write_start_late), .A(WE));
    sg13g2_inv_1         write_invert      (.Y(write_n), .A(WE));
    sg13g2_dlygate4sd1_1 write_n_delay     (.X(write_late_n), .A(write_n));
    sg13g2_inv_1         speed_invert      (.Y(speed_n), .A(SPEED));
    sg13g2_dlygate4sd1_1 speed_n_delay     (.X(speed_late_n), .A(speed_n));
    sg13g2_and3_1 read_start_gate   (.X(read_start), .A(request_late), .B(ready_copy), .C(write_late_n));
    sg13g2_and3_1 write_start_gate  (.X(write_start), .A(request_late), .B(ready_copy), .C(write_start_late));
    sg13g2_and3_1 slow_start_gate   (.X(slow_start), .A(request_late), .B(ready_copy), .C(speed_late_n));

    always_ff @(posedge clock_chain or negedge reset_n)
        if (!reset_n) begin
            read_0     <= 1'b0;
            write_0    <= 1'b0;
            slow_0     <= 1'b0;
        end else begin
            read_0     <= read_start;
            write_0    <= write_start;
            slow_0     <= slow_start;
        end

    // The mode flags meet these three flops only together with count_1 or count_2,
    // which are low at the first edge after the accepting one, so STA gives the flags
    // two counts (multicycle paths in the constraints). The flops are named for that.
    logic count_2_next, hold_slow_next, sense_last_next;

    assign count_2_next    = count_1 & slow;
    assign hold_slow_next  = slow_0 | read_slow & (count_1 | count_2);
    assign sense_last_next = SAE_SLOW_HALVES >= 4 & read_slow & count_2;

    sg13g2_dfrbpq_1 count_2_flop    (.Q(count_2), .CLK(clock_chain), .D(count_2_next), .RESET_B(reset_n));
    sg13g2_dfrbpq_1 hold_slow_flop  (.Q(hold_slow), .CLK(clock_slow), .D(hold_slow_next), .RESET_B(reset_n));
    sg13g2_dfrbpq_1 sense_last_flop (.Q(sense_last), .CLK(clock_slow), .D(sense_last_next), .RESET_B(reset_n));

    // count_1 drives SAE in fast mode and the ready gate, the two paths that set the
    // read access and the setup slack of ready, so it is a strong flop too
    logic count_0;
    sg13g2_or2_1    count_0_gate     (.X(count_0), .A(read_0), .B(write_0));
    sg13g2_dfrbpq_2 count_1_flop     (.Q(count_1), .CLK(clock_chain), .D(count_0), .RESET_B(reset_n));

    // ready drives the three gate enables, so it is a strong flop with one gate in front
    // hold_slow is a flop of its own so that the mode and kind flags, which change at the
    // accepting edge, meet ready through one gate less
    sg13g2_nor3_1   ready_count_gate (.Y(ready_count), .A(read_0), .B(write_0), .C(hold_slow));
    sg13g2_inv_1    request_invert   (.Y(request_late_n), .A(request_late));
    sg13g2_mux2_1   ready_select     (.X(ready_next), .A0(ready_count), .A1(request_late_n), .S(ready));
    sg13g2_dfrbpq_2 ready_flop       (.Q(ready), .CLK(clock_chain), .D(ready_next), .RESET_B(reset_n));

    // A copy of ready takes the count 0 gates, the address and data gate enables and RDY,
    // so that ready itself drives only the chain gate's enable and its own select and
    // meets the gating check of the chain gate, which takes TCLK directly
    (* keep *)
    sg13g2_dfrbpq_1 ready_copy_flop  (.Q(ready_copy), .CLK(clock_chain), .D(ready_next), .RESET_B(reset_n));

    sg13g2_dllrq_1 half_read_0_latch  (.Q(half_read_0), .D(read_0), .GATE_N(clock_chain), .RESET_B(reset_n));
    sg13g2_dllrq_1 half_write_0_latch (.Q(half_write_0), .D(write_0), .GATE_N(clock_chain), .RESET_B(reset_n));
    sg13g2_dllrq_1 half_1_latch (.Q(half_1), .D(count_1), .GATE_N(clock_chain), .RESET_B(reset_n));
    sg13g2_dllrq_1 half_2_latch (.Q(half_2), .D(count_2), .GATE_N(clock_chain), .RESET_B(reset_n));
    assign sense_slow = SAE_SLOW_HALVES >= 5 ? sense_last : 1'b0;

    sg13g2_dllrq_1 half_last_latch (.Q(half_last), .D(sense_slow), .GATE_N(clock_slow), .RESET_B(reset_n));

    // OUTPUTS
    // Instantiated so that synthesis keeps a positive gate network for each output.
    // Counts change on TCLK rises and halves on falls, and every window is an OR of
    // taps that overlap by half a count, so at every edge either one tap of a window
    // moves or the tap covering the edge holds the output.
    logic read_precharge_first_n, read_precharge_middle_n, read_precharge_last_n;
    logic write_precharge_early_n, write_precharge_late_n;
    logic read_line_start, read_line_first_n, read_line_middle_n, read_line_last_n;
    logic sense_middle_n, sense_late_n, sense_end_n;
    logic write_enable_early_n, write_enable_late_n, write_line_hold, write_line_n;

    sg13g2_nor2_1   read_precharge_first  (.Y(read_precharge_first_n), .A(read_0), .B(half_read_0));
    sg13g2_a22oi_1  read_precharge_middle (.Y(read_precharge_middle_n), .A1(count_1), .A2(read),
                                           .B1(half_1), .B2(read_precharge_1h));
    sg13g2_o21ai_1  read_precharge_last   (.Y(read_precharge_last_n), .A1(count_2), .A2(half_2),
                                           .B1(read));
    sg13g2_nand4_1  read_precharge_gate   (.Y(RPRE_N), .A(read_precharge_first_n),
                                           .B(read_precharge_middle_n), .C(read_precharge_last_n),
                                           .D(sense_end_n));

    // WPRE_N is built on WDEN, which covers counts 0.5 to 2 or 3, with write_0 ahead of
    // it and half_1 or half_2 behind it, so that count_1 and write keep to the fanout limit
    sg13g2_nor2_1   write_precharge_early (.Y(write_precharge_early_n), .A(write_0), .B(WDEN));
    sg13g2_o21ai_1  write_precharge_late  (.Y(write_precharge_late_n), .A1(half_1), .A2(half_2),
                                           .B1(write));
    sg13g2_nand2_1  write_precharge_gate  (.Y(WPRE_N), .A(write_precharge_early_n),
                                           .B(write_precharge_late_n));

    sg13g2_or2_1    read_line_open   (.X(read_line_start), .A(read_0), .B(read_line_long));
    sg13g2_nand2_1  read_line_first  (.Y(read_line_first_n), .A(half_read_0), .B(read_line_start));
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

    sg13g2_a21oi_1  write_enable_early (.Y(write_enable_early_n), .A1(count_1), .A2(write), .B1(half_write_0));
    sg13g2_o21ai_1  write_enable_late  (.Y(write_enable_late_n), .A1(half_1), .A2(count_2), .B1(write_slow));
    sg13g2_nand2_1  write_enable_gate  (.Y(WDEN), .A(write_enable_early_n), .B(write_enable_late_n));

    sg13g2_or2_1    write_line_open   (.X(write_line_hold), .A(half_write_0), .B(write_slow));
    sg13g2_a22oi_1  write_line_gate   (.Y(write_line_n), .A1(count_1), .A2(write_line_hold),
                                       .B1(half_1), .B2(write_slow));
    sg13g2_inv_1    write_line_invert (.Y(WWL_EN), .A(write_line_n));

    // RDY leaves through a buffer so that its pin load stays off the ready gating checks
    sg13g2_buf_2 ready_buffer (.X(RDY), .A(ready_copy));

endmodule

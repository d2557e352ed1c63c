// Access sequencer of sram16x16, counting a gated 1 GHz TCLK on the logic rail.
module sram_seq (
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

    // CLOCK GATES
    logic clock_chain_gated, clock_chain, clock_chain_fall;
    logic clock_address_gated, clock_address, clock_data_gated, clock_data;
    logic enable_chain, enable_address, enable_data, request_write;
    logic ready, ready_next, reset_n;
    logic [1:0] sync;

    // The address gate also runs while the synchroniser on its clock is in reset.
    assign enable_chain   = ~ready | EN;
    assign enable_address = EN & ready | ~sync[1];
    assign request_write  = EN & WE;
    sg13g2_and2_1 data_enable (.X(enable_data), .A(request_write), .B(ready));

    sg13g2_lgcp_1 gate_chain     (.GCLK(clock_chain_gated), .CLK(TCLK), .GATE(enable_chain));
    sg13g2_buf_2  chain_buffer   (.X(clock_chain), .A(clock_chain_gated));
    sg13g2_lgcp_1 gate_address   (.GCLK(clock_address_gated), .CLK(TCLK), .GATE(enable_address));
    sg13g2_buf_4  address_buffer (.X(clock_address), .A(clock_address_gated));
    sg13g2_lgcp_1 gate_data      (.GCLK(clock_data_gated), .CLK(TCLK), .GATE(enable_data));
    sg13g2_buf_4  data_buffer    (.X(clock_data), .A(clock_data_gated));

    // The falling clock is held back so the half-count flop has time to take the
    // chain taps launched on the rising edge before.
    logic clock_chain_fall_early;
    sg13g2_inv_1 chain_fall_invert (.Y(clock_chain_fall_early), .A(clock_chain));
    sg13g2_dlygate4sd2_1 chain_fall_delay (.X(clock_chain_fall), .A(clock_chain_fall_early));

    // INPUT HOLD DELAYS
    // The captures run on gated clocks that trail TCLK, so each data pin is held back
    // to keep the pin hold requirement small enough for a driver flop on TCLK. A and D
    // take the longer gate: with the short one their hold margin at ss and 0 C was 0.03 ns.
    logic [3:0]  address_late;
    logic [15:0] data_late;
    logic        write_late, speed_late;

    for (genvar i = 0; i < 4; i++) begin : g_address_delay
        sg13g2_dlygate4sd2_1 delay (.X(address_late[i]), .A(A[i]));
    end
    for (genvar i = 0; i < 16; i++) begin : g_data_delay
        sg13g2_dlygate4sd2_1 delay (.X(data_late[i]), .A(D[i]));
    end
    sg13g2_dlygate4sd1_1 write_delay (.X(write_late), .A(WE));
    sg13g2_dlygate4sd1_1 speed_delay (.X(speed_late), .A(SPEED));

    // RESET SYNCHRONISER
    // Clocked by the address gate, which stays open until the release, so the chain
    // clock does not carry it during accesses.
    always_ff @(posedge clock_address or negedge RST_N)
        if (!RST_N) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    sg13g2_buf_8 reset_buffer (.X(reset_n), .A(sync[1]));

    // REQUEST CAPTURE
    logic read, write, fast, read_fast, read_slow, write_slow;

    always_ff @(posedge clock_address or negedge reset_n)
        if (!reset_n) begin
            AQ         <= '0;
            read       <= 1'b0;
            write      <= 1'b0;
            fast       <= 1'b0;
            read_fast  <= 1'b0;
            read_slow  <= 1'b0;
            write_slow <= 1'b0;
        end else begin
            AQ         <= address_late;
            read       <= ~write_late;
            write      <=  write_late;
            fast       <=  speed_late;
            read_fast  <= ~write_late &  speed_late;
            read_slow  <= ~write_late & ~speed_late;
            write_slow <=  write_late & ~speed_late;
        end

    always_ff @(posedge clock_data or negedge reset_n)
        if (!reset_n) DQ <= '0;
        else          DQ <= data_late;

    // JOHNSON CHAIN
    // Counts 0 to 4 are 001, 011, 111, 110, 100, and the chain wraps to 000 after
    // count 4. clear_n is low over the count before RDY rises. It empties the chain
    // after a fast access, holds it at 000 over the last count of a slow read and
    // resets low, so the edge that raises RDY after reset cannot start the chain.
    logic [2:0] johnson, johnson_next;
    logic       clear_n;

    assign johnson_next = {johnson[1:0], ~johnson[2]} & {3{clear_n}};

    // The first two taps drive most of the decode and the half-count flop, so they are strong flops
    sg13g2_dfrbpq_2 johnson_0 (.Q(johnson[0]), .CLK(clock_chain), .D(johnson_next[0]), .RESET_B(reset_n));
    sg13g2_dfrbpq_2 johnson_1 (.Q(johnson[1]), .CLK(clock_chain), .D(johnson_next[1]), .RESET_B(reset_n));

    always_ff @(posedge clock_chain or negedge reset_n)
        if (!reset_n) johnson[2] <= 1'b0;
        else          johnson[2] <= johnson_next[2];

    // CONTROL FLOPS
    // clear_n goes low at the edge that leaves 111 (fast), 110 (slow write) or 100 (slow read)
    always_ff @(posedge clock_chain or negedge reset_n)
        if (!reset_n) begin
            clear_n <= 1'b0;
            ready   <= 1'b0;
        end else begin
            clear_n <= ~(fast & johnson[0] & johnson[2]
                       | write_slow & johnson[1] & ~johnson[0]
                       | read_slow & johnson[2] & ~johnson[1]);
            ready   <= ready_next;
        end

    assign ready_next = ~ready & ~clear_n;

    // HALF-COUNT FLOP
    // write_window is high from 0 to 3 (fast) or 4 (slow write); half_count follows it
    // half a count later and closes PRE_N on writes.
    logic write_window, half_count;

    sg13g2_a21o_1 write_window_gate (.X(write_window), .A1(write_slow), .A2(johnson[1]), .B1(johnson[0]));

    // Its reset may release after the falling edge that follows the release, so STA
    // gives that path two counts. write_window is low then and stays low until a request.
    sg13g2_dfrbpq_1 half_count_flop (.Q(half_count), .CLK(clock_chain_fall), .D(write_window), .RESET_B(reset_n));

    // OUTPUTS
    // Instantiated so that every output keeps the structure below. The mode flops are
    // steady through an access. At the fast clear (110 to 000) johnson[0] and half_count
    // are already low and, with the mode flops, hold every output low. Every other edge
    // moves at most one tap.
    logic fast_short, sense_select, precharge_off_n;

    sg13g2_nand2_1 fast_short_gate (.Y(fast_short), .A(johnson[2]), .B(fast));
    sg13g2_and4_1  read_line_gate  (.X(RWL_EN), .A(johnson[0]), .B(johnson[1]), .C(fast_short), .D(read));
    sg13g2_and4_1  write_line_gate (.X(WWL_EN), .A(johnson[0]), .B(johnson[1]), .C(fast_short), .D(write));

    sg13g2_mux2_1  sense_mux  (.X(sense_select), .A0(read_slow), .A1(read_fast), .S(johnson[0]));
    sg13g2_and2_1  sense_gate (.X(SAE), .A(johnson[2]), .B(sense_select));

    sg13g2_a221oi_1 precharge_gate (.Y(precharge_off_n), .A1(write), .A2(half_count),
                                    .B1(read_slow), .B2(johnson[2]), .C1(johnson[0]));
    sg13g2_inv_1    precharge_invert (.Y(PRE_N), .A(precharge_off_n));

    sg13g2_and3_1 write_enable_gate (.X(WDEN), .A(half_count), .B(write_window), .C(write));

    assign RDY = ready;

endmodule

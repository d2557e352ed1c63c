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
    // The enables come from idle, a copy of RDY that has no other load, because
    // they are timed against TCLK itself while idle trails it by the chain gate.
    logic clock_chain_gated, clock_address_gated, clock_chain, clock_chain_fall_early, clock_chain_fall, clock_address, clock_data_gated, clock_data;
    logic enable_chain, enable_address, enable_data;
    logic ready, ready_next, idle;
    logic [3:0]  address_late;
    logic [15:0] data_late;
    logic        write_late, speed_late;

    assign enable_chain   = ~idle | EN;
    assign enable_address = EN & idle;
    // idle enters the data enable at its last gate
    logic request_write;
    assign request_write = EN & WE;
    sg13g2_and2_1 data_enable (.X(enable_data), .A(request_write), .B(idle));

    sg13g2_lgcp_1 gate_chain   (.GCLK(clock_chain_gated), .CLK(TCLK), .GATE(enable_chain));
    sg13g2_buf_8  chain_buffer (.X(clock_chain), .A(clock_chain_gated));
    sg13g2_lgcp_1 gate_address (.GCLK(clock_address_gated), .CLK(TCLK), .GATE(enable_address));
    sg13g2_buf_4  address_buffer (.X(clock_address), .A(clock_address_gated));
    sg13g2_lgcp_1 gate_data    (.GCLK(clock_data_gated), .CLK(TCLK), .GATE(enable_data));
    sg13g2_buf_4  data_buffer  (.X(clock_data), .A(clock_data_gated));

    // The falling clock is held back so half-count flops have time to take a flop
    // launched on the rising edge before. No falling flop feeds a rising one.
    sg13g2_inv_1 chain_fall_invert (.Y(clock_chain_fall_early), .A(clock_chain));
    sg13g2_dlygate4sd1_1 chain_fall_delay (.X(clock_chain_fall), .A(clock_chain_fall_early));

    // INPUT HOLD DELAYS
    // The captures run on gated clocks that trail TCLK, so each data pin is held back
    // to keep the pin hold requirement small enough for a driver flop on TCLK.

    for (genvar i = 0; i < 4; i++) begin : g_address_delay
        sg13g2_dlygate4sd1_1 delay (.X(address_late[i]), .A(A[i]));
    end
    for (genvar i = 0; i < 16; i++) begin : g_data_delay
        sg13g2_dlygate4sd1_1 delay (.X(data_late[i]), .A(D[i]));
    end
    sg13g2_dlygate4sd1_1 write_delay (.X(write_late), .A(WE));
    sg13g2_dlygate4sd1_1 speed_delay (.X(speed_late), .A(SPEED));

    // RESET SYNCHRONISER
    // armed rises one count after the internal reset is released. Until then every flop
    // loads its reset value, so the release is timed as a two-count path.
    logic [1:0] sync;
    logic       reset_n, armed;

    always_ff @(posedge clock_chain or negedge RST_N)
        if (!RST_N) begin
            sync  <= 2'b00;
            armed <= 1'b0;
        end else begin
            sync  <= {sync[0], 1'b1};
            armed <= sync[1];
        end

    sg13g2_buf_8 reset_buffer (.X(reset_n), .A(sync[1]));

    // REQUEST CAPTURE
    logic read_fast, read_slow, write_fast, write_slow, slow, read_any;

    always_ff @(posedge clock_address or negedge reset_n)
        if (!reset_n) begin
            AQ         <= '0;
            read_fast  <= 1'b0;
            read_slow  <= 1'b0;
            write_fast <= 1'b0;
            write_slow <= 1'b0;
            slow       <= 1'b0;
            read_any   <= 1'b0;
        end else begin
            AQ         <= address_late;
            read_fast  <= ~write_late &  speed_late;
            read_slow  <= ~write_late & ~speed_late;
            write_fast <=  write_late &  speed_late;
            write_slow <=  write_late & ~speed_late;
            slow       <= ~speed_late;
            read_any   <= ~write_late;
        end

    always_ff @(posedge clock_data or negedge reset_n)
        if (!reset_n) DQ <= '0;
        else          DQ <= data_late;

    // JOHNSON CHAIN
    // State n during count k is the Johnson code of k + 1; idle is all zeros.
    // clear_n resets low so the edge that raises RDY after reset cannot start the chain.
    logic [4:0] johnson;
    logic       clear_n;
    logic       n0, n1, n2, n3, n4, n7, n8, n9;

    always_ff @(posedge clock_chain or negedge reset_n)
        if (!reset_n) johnson <= '0;
        else          johnson <= {johnson[3:0], ~johnson[4]} & {5{clear_n}};

    assign n0 = ~johnson[0] & ~johnson[4];
    assign n1 =  johnson[0] & ~johnson[1];
    assign n2 =  johnson[1] & ~johnson[2];
    assign n3 =  johnson[2] & ~johnson[3];
    assign n4 =  johnson[3] & ~johnson[4];
    assign n7 = ~johnson[1] &  johnson[2];
    assign n8 = ~johnson[2] &  johnson[3];
    assign n9 = ~johnson[3] &  johnson[4];

    // CONTROL FLOPS
    // Each D is the value after the coming edge, decoded from the state before it.
    // Precharge stays off until the count after SAE on a read, or after write_busy on a write.
    logic precharge_off, write_busy, write_busy_half, precharge_end;

    always_ff @(posedge clock_chain or negedge reset_n)
        if (!reset_n) begin
            precharge_off <= 1'b0;
            write_busy    <= 1'b0;
            RWL_EN        <= 1'b0;
            WWL_EN        <= 1'b0;
            SAE           <= 1'b0;
            clear_n       <= 1'b0;
            ready         <= 1'b0;
        end else begin
            precharge_off <= ready | precharge_off & (write_busy | read_any & ~SAE);
            write_busy    <= ready & write_late
                           | write_fast & johnson[0] & ~johnson[2]
                           | write_slow & johnson[0];
            RWL_EN        <= read_fast  & n1 | read_slow  & johnson[0] & johnson[1];
            WWL_EN        <= write_fast & n1 | write_slow & johnson[1] & ~johnson[4];
            SAE           <= read_fast  & n2 | read_slow  & ~johnson[0] & johnson[1];
            clear_n       <= armed & ~((read_fast | write_fast) & n3 | write_slow & n7);
            ready         <= ready_next;
        end

    assign ready_next = ~ready & armed & n0
                      | ~slow & n4
                      | write_slow & n8
                      | read_slow & n9;

    // Instantiated so that synthesis keeps it apart from ready
    sg13g2_dfrbpq_1 idle_copy (.Q(idle), .CLK(clock_chain), .D(ready_next), .RESET_B(reset_n));

    // HALF-COUNT FLOPS
    always_ff @(posedge clock_chain_fall or negedge reset_n)
        if (!reset_n) begin
            write_busy_half <= 1'b0;
            precharge_end   <= 1'b0;
        end else begin
            write_busy_half <= write_busy;
            precharge_end   <= write_busy_half & ~write_busy;
        end

    // OUTPUTS
    // Each AND pairs a rising and a falling flop whose edges never coincide, and the
    // mask bit is the one steady at every output edge, so neither output can glitch.
    assign PRE_N = precharge_off & ~precharge_end;
    assign WDEN  = write_busy & write_busy_half;
    assign RDY   = ready;

endmodule

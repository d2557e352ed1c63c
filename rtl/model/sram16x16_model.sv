// Real-number model of sram16x16: the sequencer's RTL, with the analog read path as timed events.
`timescale 1ns/1ps

module sram16x16_model #(
    parameter int SAE_FAST_HALVES = 2,
    parameter int SAE_SLOW_HALVES = 5
) (
    input  wire          TCLK,
    input  wire          RST_N,
    input  wire          EN,
    input  wire          WE,
    input  wire          SPEED,
    input  wire   [3:0]  A,
    input  wire   [15:0] D,
    output logic  [15:0] Q,
    output wire          RDY,
    input  var real      VDD,      // macro rail, V
    input  var real      VDDL,     // logic rail, V
    input  var real      VSS
);

    // BLOCK FIGURES
    // Defaults are the delay benches at tt (fast mode at 1.2 V, slow mode at 0.9 V, delay
    // notes) and the SA offset rows of the final CI run (datasheet). The model bench passes
    // the figures of the corner it runs as plusargs of the same names.
    real tclk_to_sae_ns  [2];       // launching TCLK edge to SAE at the far SA
    real tclk_to_rwl_ns  [2];       // launching TCLK edge to the far end of RWL
    real sae_to_dout_ns  [2];       // SAE to DOUT, at the split a march records
    real dout_to_q_ns    [2];       // DOUT through the up-shifter and Q buffer to Q settled
    real read_current_ua [2];       // far cell into its read bit line
    real sa_offset_mv    [2];       // SA offset, mean + 3 sigma
    real bitline_cap_ff;            // read bit line with SA input and precharge
    real ramp_limit_v_per_ns;       // largest VDD ramp the mode bench proves

    localparam int SLOW = 0, FAST = 1;

    function automatic real figure(input string name, input real default_value);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) return value;
        return default_value;
    endfunction

    initial begin
        tclk_to_sae_ns[FAST]  = figure("tclk_to_sae_ns_fast", 0.740);
        tclk_to_sae_ns[SLOW]  = figure("tclk_to_sae_ns_slow", 0.913);
        tclk_to_rwl_ns[FAST]  = figure("tclk_to_rwl_ns_fast", 0.846);
        tclk_to_rwl_ns[SLOW]  = figure("tclk_to_rwl_ns_slow", 1.126);
        sae_to_dout_ns[FAST]  = figure("sae_to_dout_ns_fast", 0.204);
        sae_to_dout_ns[SLOW]  = figure("sae_to_dout_ns_slow", 0.483);
        dout_to_q_ns[FAST]    = figure("dout_to_q_ns_fast", 0.245);
        dout_to_q_ns[SLOW]    = figure("dout_to_q_ns_slow", 0.328);
        read_current_ua[FAST] = figure("read_current_ua_fast", 137.8);
        read_current_ua[SLOW] = figure("read_current_ua_slow", 48.4);
        sa_offset_mv[FAST]    = figure("sa_offset_mv_fast", 84.1);
        sa_offset_mv[SLOW]    = figure("sa_offset_mv_slow", 89.7);
        bitline_cap_ff        = figure("bitline_cap_ff", 29.4);
        ramp_limit_v_per_ns   = figure("ramp_limit_v_per_ns", 0.018);
    end

    // SEQUENCER
    wire        rpre_n, wpre_n, wden, wwl_en, rwl_en, sae;
    wire [3:0]  aq;
    wire [15:0] dq;

    sram_seq #(.SAE_FAST_HALVES(SAE_FAST_HALVES), .SAE_SLOW_HALVES(SAE_SLOW_HALVES)) sequencer (
        .TCLK, .RST_N, .EN, .WE, .SPEED, .A, .D,
        .RPRE_N(rpre_n), .WPRE_N(wpre_n), .WDEN(wden), .WWL_EN(wwl_en), .RWL_EN(rwl_en), .SAE(sae),
        .AQ(aq), .DQ(dq), .RDY
    );

    // MISUSE
    // Every misuse is counted and printed; the model carries on as the macro would.
    integer misuse_count = 0;
    integer ignored_requests = 0;

    task automatic misuse(input string message);
        misuse_count++;
        $display("ERROR %0.3f ns sram16x16_model: %s", $realtime, message);
    endtask

    function automatic logic known(input logic [21:0] bits);
        return ^bits !== 1'bx;
    endfunction

    // ACCEPTING EDGES
    real    accept_time = 0.0;
    logic   access_write = 1'b0;
    logic   mode_fast = 1'b1;          // mode of the request in flight, or of the last one
    logic   reset_seen = 1'b0;
    real    last_tclk_rise = -1.0, previous_tclk_rise = -1.0;

    // RDY changes only at TCLK rises (or in reset), so it is taken from the fall before
    // each rise to avoid racing the ready flop at the same edge
    logic ready_before = 1'b0;

    always @(negedge TCLK) ready_before = RDY;

    // No access runs after reset, so VDD may then leave the fast range
    always @(negedge RST_N) begin
        reset_seen = 1'b1;
        mode_fast  = 1'b0;
    end

    always @(posedge TCLK) begin
        previous_tclk_rise = last_tclk_rise;
        last_tclk_rise = $realtime;

        if (reset_seen && RST_N !== 1'b1 && RST_N !== 1'b0)
            misuse($sformatf("RST_N is %b at a TCLK rise", RST_N));

        if (RST_N === 1'b1 && ready_before === 1'b1) begin
            if (EN !== 1'b0 && EN !== 1'b1)
                misuse($sformatf("EN is %b at an accepting edge", EN));
            else if (EN === 1'b1) begin
                if (!known({WE, SPEED, A, 16'h0000}) || (WE === 1'b1 && !known({6'h00, D})))
                    misuse($sformatf("request with unknown inputs: WE %b SPEED %b A %b D %h", WE, SPEED, A, D));
                if (SPEED === 1'b1 && VDD < 1.08 - 1e-6)
                    misuse($sformatf("fast mode taken at VDD = %0.3f V, under 1.08 V", VDD));
                if (VDD > 1.32 + 1e-6)
                    misuse($sformatf("request at VDD = %0.3f V, over 1.32 V", VDD));
                if (SPEED === 1'b0 && VDD < 0.9 - 1e-6)
                    $display("NOTE %0.3f ns sram16x16_model: slow mode at VDD = %0.3f V, under the 0.9 V of the specification",
                             $realtime, VDD);
                if (VDDL < 1.08 - 1e-6 || VDDL > 1.32 + 1e-6)
                    misuse($sformatf("request at VDDL = %0.3f V, outside 1.08 to 1.32 V", VDDL));
                accept_time  = $realtime;
                access_write = WE;
                mode_fast    = SPEED;
            end
        end else if (RST_N === 1'b1 && ready_before === 1'b0 && EN === 1'b1) begin
            ignored_requests++;
            $display("NOTE %0.3f ns sram16x16_model: request while RDY = 0 ignored", $realtime);
        end
    end

    // SUPPLY CHANGES
    // VDD may move only in reset (power-up) or while RDY = 1 with TCLK stopped, in slow
    // mode below 1.08 V, and no faster than the ramp the mode bench proves.
    real last_vdd = -1.0, last_vdd_time = 0.0;

    always @(VDD) begin
        if (last_vdd >= 0.0 && reset_seen && RST_N !== 1'b0) begin
            if (RDY !== 1'b1)
                misuse($sformatf("VDD moved to %0.3f V while RDY = 0", VDD));
            if (last_tclk_rise >= 0.0 && $realtime - last_tclk_rise < 1.5)
                misuse($sformatf("VDD moved to %0.3f V with TCLK running", VDD));
            if (VDD < 1.08 - 1e-6 && mode_fast === 1'b1)
                misuse($sformatf("VDD lowered to %0.3f V in fast mode; take SPEED = 0 first", VDD));
            if ($realtime > last_vdd_time && (VDD - last_vdd) / ($realtime - last_vdd_time) > ramp_limit_v_per_ns * 1.001
                || $realtime > last_vdd_time && (last_vdd - VDD) / ($realtime - last_vdd_time) > ramp_limit_v_per_ns * 1.001)
                misuse($sformatf("VDD ramp faster than %0.1f mV/ns", ramp_limit_v_per_ns * 1000.0));
        end
        last_vdd = VDD;
        last_vdd_time = $realtime;
    end

    // ARRAY
    logic [15:0] memory [16];
    logic        write_window_ok;

    always @(posedge wwl_en) begin
        write_window_ok = wden === 1'b1;
        if (wden !== 1'b1) misuse("write word line opened outside WDEN");
    end

    always @(negedge wden) if (wwl_en === 1'b1) begin
        write_window_ok = 1'b0;
        misuse("WDEN closed inside the write word line");
    end

    always @(negedge wwl_en) if (RST_N === 1'b1) begin
        if (wpre_n !== 1'b1) misuse("write word line under precharge");
        memory[aq] = write_window_ok ? dq : 'x;
    end

    // READ PATH
    // The split at SAE is the read current over the window since the far RWL rose, on the
    // bit-line capacitance (uA ns / fF = V). Under the SA offset the latch may go either way.
    real    rwl_far_time = 0.0;
    real    last_split_mv = 0.0;
    real    last_access_ns = 0.0;
    integer reads_done = 0;
    integer weak_reads = 0;
    logic [15:0] dout;
    logic [3:0]  read_address;

    always @(posedge rwl_en) begin
        rwl_far_time = $realtime + tclk_to_rwl_ns[mode_fast];
        read_address = aq;
        if (rpre_n !== 1'b1) misuse("read word line under precharge");
    end

    // The read precharge must stay off while SAE is high. SAE and RPRE_N may fall at
    // the same edge, so the fall is judged once that time step has settled.
    always @(negedge rpre_n) if (RST_N === 1'b1) begin
        #0.001;
        if (sae !== 1'b0) misuse("read precharge on while SAE is high");
    end

    task automatic deliver(input logic [15:0] value, input int mode, input real accepted);
        #(tclk_to_sae_ns[mode] + sae_to_dout_ns[mode]);
        dout = value;
        #(dout_to_q_ns[mode]);
        Q = dout;
        last_access_ns = $realtime - accepted;
        reads_done++;
    endtask

    real window_ns;
    logic [15:0] sensed;

    always @(posedge sae) begin
        if (rpre_n !== 1'b1) misuse("SAE raised under read precharge");
        window_ns = $realtime + tclk_to_sae_ns[mode_fast] - rwl_far_time;
        last_split_mv = read_current_ua[mode_fast] * (window_ns > 0.0 ? window_ns : 0.0) / bitline_cap_ff * 1000.0;
        if (last_split_mv > 1000.0 * VDD) last_split_mv = 1000.0 * VDD;
        sensed = memory[read_address];

        if (last_split_mv < sa_offset_mv[mode_fast]) begin
            misuse($sformatf("read of word %0d: split %0.1f mV under the SA offset %0.1f mV",
                             read_address, last_split_mv, sa_offset_mv[mode_fast]));
            sensed = 'x;
        end else if (last_split_mv < 2.0 * sa_offset_mv[mode_fast]) begin
            weak_reads++;
            $display("NOTE %0.3f ns sram16x16_model: read of word %0d with split %0.1f mV, under twice the SA offset",
                     $realtime, read_address, last_split_mv);
        end

        fork
            deliver(sensed, mode_fast, accept_time);
        join_none
    end

    initial Q = 'x;

endmodule

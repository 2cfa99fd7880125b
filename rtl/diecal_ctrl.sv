// Start-up and monitoring control of the Diecal channel. After EN and BIAS_OK rise and
// a two-flop synchroniser releases the reset, we hold the attenuator off for a settle wait,
// then trim the comparator offset by a 7-step successive-approximation search of TRIM from
// code 64. Once the search is done, the attenuator takes the state given by LVL, the threshold
// leg is switched in and every comparator decision is registered onto ALARM. With RETRIM high
// we leave monitoring once every 2^(6 + 2 RETRIM_PERIOD) cycles for a short wait and the same
// search, holding ALARM, and a re-trim that falls due while the comparator reads high waits.
// With CHANNELS = 2 one sequencer serves two channels: both searches run in the same seven
// cycles, channel 1 takes the upper slice of every per-channel word, and either comparator
// reading high holds a re-trim back.

module diecal_ctrl #(
    parameter int CHANNELS = 1
) (
    input  logic                  CLK,
    input  logic                  EN,
    input  logic                  BIAS_OK,
    input  logic [4*CHANNELS-1:0] LVL,
    input  logic                  RETRIM,
    input  logic [1:0]            RETRIM_PERIOD,
    input  logic [CHANNELS-1:0]   CMP,
    output logic [7*CHANNELS-1:0] TRIM,
    output logic                  SEARCH,
    output logic                  TH_EN,
    output logic                  DONE,
    output logic [CHANNELS-1:0]   ALARM,
    output logic                  CMP_CLK,
    output logic [CHANNELS-1:0]   SER,
    output logic [4*CHANNELS-1:0] REF,
    output logic [4*CHANNELS-1:0] ATT,
    output logic [CHANNELS-1:0]   OFF,
    output logic                  BIAS_EN
);

    if (CHANNELS < 1 || CHANNELS > 2)
        $error("diecal_ctrl: CHANNELS must be 1 or 2, not %0d", CHANNELS);

    // The detector outputs settle within a quarter step 1.7 us after BIAS_OK at ss_cold, the
    // slowest corner, and the synchroniser and this wait give them 8 us, over four times that.
    localparam int WAIT_CYCLES = 6;

    // A re-trim enters WAIT for its last two cycles, so the attenuator, the threshold leg,
    // SEARCH and the code are as at enable. Leaving monitoring with a +3 dBm sample, OUTP needs
    // about 8.2 output time constants (630 ns at ss_hot) to come within a quarter step. The
    // first trial comes two cycles after the attenuator turns off, its decision 2.5 us after,
    // and the channel is blind for 9 cycles, 0.22 % of the longest period.
    localparam int RETRIM_WAIT_CYCLES = 2;

    typedef enum logic [1:0] {
        WAIT    = 2'd0,
        SAR     = 2'd1,
        MONITOR = 2'd2
    } state_t;

    // Every register moves on the falling edge of CLK. A trial code
    // launched on a falling edge settles on the detector outputs for half a period, the
    // comparator fires on the rising edge of CMP_CLK, and its latched result is read on the
    // next falling edge, about 490 ns after the decision.

    // reset synchroniser
    logic       release_n;
    logic [1:0] sync;

    assign release_n = EN & BIAS_OK;

    always_ff @(negedge CLK or negedge release_n) begin
        if (!release_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    // clock gate
    // The synchroniser keeps the ungated clock, so the reset release does not wait for the gate.
    // One shared inverter gives the falling-edge clock instead of one inverter in every flip-flop.
    logic gclk;
    logic gclk_n;

    sg13g2_lgcp_1 clock_gate (
        .GCLK(gclk),
        .CLK (CLK),
        .GATE(EN)
    );

    sg13g2_inv_4 clock_inverter (
        .Y(gclk_n),
        .A(gclk)
    );

    // re-trim mode and period
    // RETRIM and RETRIM_PERIOD come from another clock domain, so each bit passes two flip-flops.
    logic [2:0] mode_sample;
    logic [2:0] mode;

    always_ff @(posedge gclk_n or negedge sync[1]) begin
        if (!sync[1]) begin
            mode_sample <= '0;
            mode        <= '0;
        end else begin
            mode_sample <= {RETRIM_PERIOD, RETRIM};
            mode        <= mode_sample;
        end
    end

    logic        retrim_on;
    logic [11:0] period_last;
    logic [11:0] since_search;
    logic        retrim_due;

    assign retrim_on = mode[0];

    always_comb begin
        case (mode[2:1])
            2'd0:    period_last = 12'd63;
            2'd1:    period_last = 12'd255;
            2'd2:    period_last = 12'd1023;
            default: period_last = 12'd4095;
        endcase
    end

    assign retrim_due = retrim_on && (since_search >= period_last);

    // sequencer and search
    state_t                   state;
    logic [4:0]               count;
    logic [6:0]               code [CHANNELS];
    logic [CHANNELS-1:0]      alarm;
    logic                     retrim_start;

    // The decisions read on this edge must be low too, so a sample that has just come over the
    // trip of either channel keeps the attenuators on and ALARM falls on the edge that starts
    // the re-trim.
    assign retrim_start = (state == MONITOR) && retrim_due && !CMP;

    always_ff @(posedge gclk_n or negedge sync[1]) begin
        if (!sync[1])
            since_search <= '0;
        else if (!retrim_on || retrim_start)
            since_search <= '0;
        else if (since_search != 12'd4095)
            since_search <= since_search + 12'd1;
    end

    always_ff @(posedge gclk_n or negedge sync[1]) begin
        if (!sync[1]) begin
            state <= WAIT;
            count <= '0;
            for (int channel = 0; channel < CHANNELS; channel++)
                code[channel] <= 7'd64;
            alarm <= '0;
        end else begin
            // ALARM is only written while monitoring, so it holds through a re-trim
            case (state)
                WAIT: begin
                    if (count == 5'(WAIT_CYCLES - 1)) begin
                        state <= SAR;
                        count <= 5'd6;
                    end else begin
                        count <= count + 5'd1;
                    end
                end

                // A set bit sinks current from OUTP, and CMP high means OUTP is already
                // below OUTN, so the trial bit is cleared on CMP high and kept on CMP low.
                SAR: begin
                    for (int channel = 0; channel < CHANNELS; channel++)
                        if (CMP[channel])
                            code[channel][count[2:0]] <= 1'b0;
                    if (count == 5'd0) begin
                        state <= MONITOR;
                    end else begin
                        for (int channel = 0; channel < CHANNELS; channel++)
                            code[channel][count[2:0] - 3'd1] <= 1'b1;
                        count <= count - 5'd1;
                    end
                end

                MONITOR: begin
                    alarm <= CMP;
                    if (retrim_start) begin
                        state <= WAIT;
                        count <= 5'(WAIT_CYCLES - RETRIM_WAIT_CYCLES);
                        for (int channel = 0; channel < CHANNELS; channel++)
                            code[channel] <= 7'd64;
                    end
                end

                default: begin
                    state <= WAIT;
                    count <= '0;
                    for (int channel = 0; channel < CHANNELS; channel++)
                        code[channel] <= 7'd64;
                    alarm <= '0;
                end
            endcase
        end
    end

    // level capture
    // LVL comes from another clock domain, so a new level is taken only when two consecutive
    // samples agree. This costs one cycle of latency but stops a word caught mid-change
    // from selecting a wrong state for a cycle. Each channel's word is judged on its own.
    logic [CHANNELS-1:0][3:0] level_sample;
    logic [CHANNELS-1:0][3:0] level_previous;
    logic [CHANNELS-1:0][3:0] level;

    always_ff @(posedge gclk_n or negedge sync[1]) begin
        if (!sync[1]) begin
            level_sample   <= '0;
            level_previous <= '0;
            level          <= '0;
        end else begin
            level_sample   <= LVL;
            level_previous <= level_sample;
            for (int channel = 0; channel < CHANNELS; channel++)
                if (level_sample[channel] == level_previous[channel])
                    level[channel] <= level_sample[channel];
        end
    end

    // outputs
    logic monitoring;
    logic comparator_on;

    assign monitoring    = (state == MONITOR);
    assign comparator_on = (state == SAR) || monitoring;

    for (genvar channel = 0; channel < CHANNELS; channel++)
        assign TRIM[7*channel +: 7] = code[channel];

    assign SEARCH = (state == SAR);
    assign TH_EN  = monitoring;
    assign DONE   = monitoring;
    assign ALARM  = alarm;

    // The enable changes just after a falling edge, while gclk is low, so the AND is glitch free.
    assign CMP_CLK = gclk & comparator_on;

    // attenuator decode, off state outside monitoring
    assign SER = {CHANNELS{monitoring}};
    assign REF = monitoring ? ~level : {CHANNELS{4'b0000}};
    assign ATT = monitoring ? level : {CHANNELS{4'b1111}};
    assign OFF = {CHANNELS{~monitoring}};

    sg13g2_buf_1 bias_buffer (
        .X(BIAS_EN),
        .A(EN)
    );

endmodule

// Wake-up trim sequencer

module azctl (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       sense,
    output logic       hold,
    output logic       strobe,
    output logic       ready
);

    localparam int SELF_NULL_PERIODS = 2;
    localparam int LOOP_SETTLE_PERIODS = 3;

    typedef enum logic [1:0] {
        SETTLE,
        TRIAL,
        DONE
    } state_t;

    logic [1:0] sync;
    logic       run;
    state_t     state;
    logic [2:0] count;
    logic [5:0] bit_mask;
    logic       release_hold;
    logic [1:0] settle_count;

    // Synchronise the release of EN
    always_ff @(posedge clk or negedge en) begin
        if (!en) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};
    end

    assign run = sync[1];

    // Sequence the self-null periods and the trials
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            state    <= SETTLE;
            count    <= '0;
            trim     <= 6'b100000;
            bit_mask <= 6'b100000;
            sense    <= 1'b0;
        end else if (run) begin
            case (state)
                SETTLE: begin
                    if (count == 3'(SELF_NULL_PERIODS - 1)) begin
                        state <= TRIAL;
                        sense <= 1'b1;
                    end
                    count <= count + 3'd1;
                end
                TRIAL: begin
                    // Keep the bit when the output is still low
                    if (!cmp) trim <= (trim & ~bit_mask) | (bit_mask >> 1);
                    else      trim <= trim | (bit_mask >> 1);
                    bit_mask <= bit_mask >> 1;
                    if (bit_mask == 6'b000001) state <= DONE;
                end
                default: ;
            endcase
        end
    end

    // Release HOLD at the start of a phi2
    always_ff @(negedge clk or negedge en) begin
        if (!en) release_hold <= 1'b0;
        else     release_hold <= (state == DONE);
    end

    // Raise READY once the loop has settled after the release
    // Three rising edges, two and a half periods, cover the loop settling at ss_cold. READY must not
    // come later, because the refresh that it asks for moves VIN back by the wake-up kick and the
    // output has to settle again within the wake-up time.
    always_ff @(posedge clk or negedge en) begin
        if (!en) settle_count <= '0;
        else if (release_hold && settle_count != 2'(LOOP_SETTLE_PERIODS)) settle_count <= settle_count + 2'd1;
    end

    assign hold   = !release_hold;
    assign ready  = settle_count == 2'(LOOP_SETTLE_PERIODS);

    // Strobe the comparator in the second half of each trial
    assign strobe = (state == TRIAL) && !clk;

endmodule

// ----------------------------------------------------------------------------
// fll_phase_gen.sv    Reset, discharge and sample phases of the FLL
// ----------------------------------------------------------------------------

module fll_phase_gen (
    input  logic CLK_VCO,
    input  logic EN,
    input  logic RANGE,
    output logic PH_RST_B,
    output logic PH_RST,
    output logic PH_DCHG_10M,
    output logic PH_DCHG_2M5,
    output logic PH_SMP,
    output logic PH_SMP_B,
    output logic CLK_OUT,
    output logic EN_B,
    output logic RANGE_B
);

    // Reset synchroniser
    // EN clears everything at once and is released on a rising edge, two
    // cycles later, so no flop sees the release near its own clock edge.
    logic enable_meta, enable_sync;

    always_ff @(posedge CLK_VCO or negedge EN)
        if (!EN) {enable_sync, enable_meta} <= 2'b00;
        else     {enable_sync, enable_meta} <= {enable_meta, 1'b1};

    // Gray cycle counter
    // Cycles 0, 1, 2, 3 are 00, 01, 11, 10, so every decode below changes
    // one bit at a time and cannot glitch.
    logic [1:0] cycle;
    logic [1:0] cycle_next;

    always_comb
        case (cycle)
            2'b00:   cycle_next = 2'b01;
            2'b01:   cycle_next = 2'b11;
            2'b11:   cycle_next = 2'b10;
            default: cycle_next = 2'b00;
        endcase

    // Range and discharge
    // RANGE is taken only on entering cycle 0, so a change can never cut a
    // discharge short. It is also taken while the synchroniser holds the
    // counter, because the first discharge after enable comes before any
    // cycle 0. The discharge lasts exactly one VCO period, rising edge to
    // rising edge, from one flop, because its width is the time reference.
    logic range_held, discharge;

    always_ff @(posedge CLK_VCO or negedge EN)
        if (!EN)                                  range_held <= 1'b0;
        else if (!enable_sync || cycle_next == 2'b00) range_held <= RANGE;

    always_ff @(posedge CLK_VCO or negedge enable_sync)
        if (!enable_sync) begin
            cycle     <= 2'b00;
            discharge <= 1'b0;
        end else begin
            cycle     <= cycle_next;
            discharge <= (cycle_next == 2'b01);
        end

    // Falling-edge phases
    // Reset runs from the falling edge in cycle 3 to the falling edge in
    // cycle 0, and sampling from the falling edge in cycle 2 to the end of
    // cycle 2, so each keeps half a VCO period clear of the discharge.
    logic reset_idle, sample_open;

    always_ff @(negedge CLK_VCO or negedge enable_sync)
        if (!enable_sync) begin
            reset_idle  <= 1'b0;
            sample_open <= 1'b0;
        end else begin
            reset_idle  <= (cycle != 2'b10);
            sample_open <= (cycle == 2'b11);
        end

    // Outputs
    assign PH_RST_B    = reset_idle;
    assign PH_RST      = !reset_idle;
    assign PH_DCHG_10M = discharge && !range_held;
    assign PH_DCHG_2M5 = discharge &&  range_held;
    assign PH_SMP      = sample_open && (cycle == 2'b11);
    assign PH_SMP_B    = !PH_SMP;
    assign CLK_OUT     = cycle[1];
    assign EN_B        = !EN;
    assign RANGE_B     = !RANGE;

endmodule

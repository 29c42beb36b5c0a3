// ----------------------------------------------------------------------------
// fll_phase_gen.sv    Reset, discharge and sample phases of the FLL
// ----------------------------------------------------------------------------

module fll_phase_gen (
    input  logic CLK_VCO,
    input  logic EN,
    input  logic EN_LATE,
    input  logic RANGE,
    output logic PH_RST_B,
    output logic PH_RST,
    output logic PH_DCHG_10M,
    output logic PH_DCHG_2M5,
    output logic PH_SMP,
    output logic PH_SMP_B,
    output logic CLK_OUT,
    output logic EN_B,
    output logic RANGE_HELD,
    output logic RANGE_HELD_B
);

    // Enable synchroniser
    // EN_LATE rises with EN and falls well over one slowest output period
    // after it. Its clear gives every flop a known state at power-up and in
    // a simulator's operating point. EN itself is only sampled, two cycles
    // deep, so a stop starts on a rising edge.
    logic enable_meta, enable_sync;

    always_ff @(posedge CLK_VCO or negedge EN_LATE)
        if (!EN_LATE) {enable_sync, enable_meta} <= 2'b00;
        else          {enable_sync, enable_meta} <= {enable_meta, EN};

    // Gray cycle counter
    // Cycles 0, 1, 2, 3 are 00, 01, 11, 10, so every decode below changes
    // one bit at a time and cannot glitch. Without enable the counter runs
    // on to cycle 0 and stops there, so the last output cycle is whole and
    // CLK_OUT rests low.
    logic [1:0] cycle;
    logic [1:0] cycle_next;
    logic       running;

    always_comb
        case (cycle)
            2'b00:   cycle_next = 2'b01;
            2'b01:   cycle_next = 2'b11;
            2'b11:   cycle_next = 2'b10;
            default: cycle_next = 2'b00;
        endcase

    assign running = enable_sync || (cycle != 2'b00);

    // Range and discharge
    // RANGE is taken only on entering cycle 0, or at any edge while the
    // counter rests in cycle 0, so a change never cuts a discharge short.
    // While EN_LATE is low the held range follows RANGE, so the VCO and the
    // integrator start on the pin's range. The discharge lasts exactly one
    // VCO period, rising edge to rising edge, from one flop, because its
    // width is the time reference.
    logic range_held, discharge;

    always_ff @(posedge CLK_VCO or negedge EN_LATE)
        if (!EN_LATE)                             range_held <= RANGE;
        else if (!running || cycle_next == 2'b00) range_held <= RANGE;

    always_ff @(posedge CLK_VCO or negedge EN_LATE)
        if (!EN_LATE) begin
            cycle     <= 2'b00;
            discharge <= 1'b0;
        end else if (running) begin
            cycle     <= cycle_next;
            discharge <= (cycle_next == 2'b01);
        end else begin
            discharge <= 1'b0;
        end

    // Falling-edge phases
    // Reset runs from the falling edge in cycle 3 to the falling edge in
    // cycle 0, and sampling from the falling edge in cycle 2 to the end of
    // cycle 2, so each keeps half a VCO period clear of the discharge. A
    // stopped counter holds the reset on, so these flops already hold their
    // cleared values whenever EN_LATE clears or releases them.
    logic reset_idle, sample_open;

    always_ff @(negedge CLK_VCO or negedge EN_LATE)
        if (!EN_LATE) begin
            reset_idle  <= 1'b0;
            sample_open <= 1'b0;
        end else begin
            reset_idle  <= running && (cycle != 2'b10);
            sample_open <= (cycle == 2'b11);
        end

    // Outputs
    assign PH_RST_B     = reset_idle;
    assign PH_RST       = !reset_idle;
    assign PH_DCHG_10M  = discharge && !range_held;
    assign PH_DCHG_2M5  = discharge &&  range_held;
    assign PH_SMP       = sample_open && (cycle == 2'b11);
    assign PH_SMP_B     = !PH_SMP;
    assign CLK_OUT      = cycle[1];
    assign EN_B         = !EN_LATE;
    assign RANGE_HELD   = range_held;
    assign RANGE_HELD_B = !range_held;

endmodule

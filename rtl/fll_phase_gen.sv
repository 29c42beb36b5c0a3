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
    output logic CLAMP,
    output logic RANGE_HELD,
    output logic RANGE_HELD_B
);

    // Enable synchroniser
    // EN low clears both flops at once. That masks the discharge and the
    // sample at once and asks the counter to stop, but the counter and
    // CLK_OUT run on to the end of the output cycle. The release comes on a
    // rising edge, two cycles after EN rises.
    logic enable_meta, enable_sync, stop;

    always_ff @(posedge CLK_VCO or negedge EN)
        if (!EN) {enable_sync, enable_meta} <= 2'b00;
        else     {enable_sync, enable_meta} <= {enable_meta, 1'b1};

    assign stop = !enable_sync;

    // Gray cycle counter
    // Cycles 0, 1, 2, 3 are 00, 01, 11, 10, so every decode below changes
    // one bit at a time and cannot glitch. The counter leaves cycle 0 only
    // after the reset was released at the falling edge inside it, and only
    // while enabled, so a stop holds it there with CLK_OUT low once the
    // output cycle has run out. EN can fall at the very edge that leaves
    // cycle 0, and either outcome is safe, because that cycle's discharge
    // and sample are masked and CLK_OUT follows only one period later.
    logic [1:0] cycle;
    logic [1:0] cycle_next;
    logic       reset_idle, sample_open;

    always_comb
        case (cycle)
            2'b00:   cycle_next = (reset_idle && enable_sync) ? 2'b01 : 2'b00;
            2'b01:   cycle_next = 2'b11;
            2'b11:   cycle_next = 2'b10;
            default: cycle_next = 2'b00;
        endcase

    // Discharge and halt
    // The discharge lasts exactly one VCO period, rising edge to rising
    // edge, from one flop, because its width is the time reference.
    logic discharge, halted;

    always_ff @(posedge CLK_VCO) begin
        cycle     <= cycle_next;
        discharge <= (cycle_next == 2'b01);
        halted    <= (cycle == 2'b00) && !reset_idle;
    end

    // Held range
    // RANGE is taken whenever the counter enters or stays in cycle 0, so a
    // change reaches the discharge leg, the integrator and the VCO together
    // at the start of a cycle and never cuts a discharge short. While
    // stopped, the held range is RANGE itself, which gives the integrator
    // and the VCO their range in the operating point of a simulation and the
    // first discharge after enable its leg. A change that comes in the
    // output cycle in which EN falls is therefore taken at once, and the
    // last CLK_OUT phase then lies between those of the two ranges.
    logic range_taken, range_held;

    always_ff @(posedge CLK_VCO)
        if (cycle_next == 2'b00)
            range_taken <= RANGE;

    assign range_held = stop ? RANGE : range_taken;

    // Falling-edge phases
    // Reset runs from the falling edge in cycle 3 to the falling edge in
    // cycle 0, and sampling from the falling edge in cycle 2 to the end of
    // cycle 2, so each keeps half a VCO period clear of the discharge.
    always_ff @(negedge CLK_VCO) begin
        reset_idle  <= (cycle != 2'b10) && !((cycle == 2'b00) && stop);
        sample_open <= (cycle == 2'b11) && enable_sync;
    end

    // Outputs
    // The flops below the synchroniser have no reset, so the operating
    // point of a simulation leaves them anywhere. The synchroniser masks
    // the discharge and the sample until the counter leaves cycle 0 after a
    // whole reset. The clamp waits for the halt when EN falls but lets go as
    // soon as EN rises.
    assign PH_RST_B     = reset_idle;
    assign PH_RST       = !reset_idle;
    assign PH_DCHG_10M  = discharge && enable_sync && !range_held;
    assign PH_DCHG_2M5  = discharge && enable_sync &&  range_held;
    assign PH_SMP       = sample_open && enable_sync && (cycle == 2'b11);
    assign PH_SMP_B     = !PH_SMP;
    assign CLK_OUT      = cycle[1];
    assign CLAMP        = halted && !EN;
    assign RANGE_HELD   = range_held;
    assign RANGE_HELD_B = !range_held;

endmodule

module sequencer (
    input  logic        clk,
    input  logic        pd,
    output logic        bias_en,
    output logic [63:0] tap_en
);

    localparam int Stages = 30;
    localparam int Arrays = 4;
    localparam int Taps = 16;

    // The ring is released 200 ns after bias_en. The buffers settle to within 0.1 mV of
    // their output in 108 ns at ss_cold and 136 ns at ff_hot.
    localparam int HoldClocks = 12;

    function automatic int array_shift(int array);
        case (array)
            0: return 0;
            1: return 3;
            2: return 5;
            default: return 8;
        endcase
    endfunction

    logic [1:0] release_sync;
    logic gated_clk;
    logic [$clog2(HoldClocks)-1:0] hold_count;
    logic ring_run;
    logic [Stages-1:0] ring;
    logic [Stages-1:0] ring_next;
    logic [Arrays*Taps-1:0] tap_en_next;

    // release synchroniser
    always_ff @(posedge clk or posedge pd)
        if (pd)
            release_sync <= '0;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign bias_en = release_sync[1];

    // clock gate
    // In power-down only the synchroniser is clocked. The gate passes its first edge one clock
    // after bias_en rises, the clock at which the hold counter starts, so the ring is released
    // at the same clock as with a free clock and the enables of state 0 follow bias_en by one.
    sg13g2_lgcp_1 clock_gate (
        .CLK(clk),
        .GATE(bias_en),
        .GCLK(gated_clk)
    );

    // ring hold after bias_en
    always_ff @(posedge gated_clk or posedge pd)
        if (pd)
            hold_count <= '0;
        else if (!ring_run)
            hold_count <= hold_count + 1'b1;

    assign ring_run = hold_count == $bits(hold_count)'(HoldClocks - 1);

    // one-hot ring with start cell
    // The counter, the ring and the enables leave reset straight from pd, unsynchronised.
    // This is safe because their clock stays gated until bias_en, which is synchronised.
    assign ring_next = ring_run ? {ring[Stages-2:0], ~|ring[Stages-2:0]} : ring;

    always_ff @(posedge gated_clk or posedge pd)
        if (pd)
            ring <= Stages'(1);
        else
            ring <= ring_next;

    // tap enables, registered from the ring's next state
    for (genvar a = 0; a < Arrays; a++) begin : g_array
        for (genvar j = 0; j < Taps; j++) begin : g_tap
            localparam int Rising = (j - array_shift(a) + Stages) % Stages;
            localparam int Falling = (2 * Stages - j - array_shift(a)) % Stages;

            assign tap_en_next[a * Taps + j] = bias_en & (ring_next[Rising] | ring_next[Falling]);
        end
    end

    always_ff @(posedge gated_clk or posedge pd)
        if (pd)
            tap_en <= '0;
        else
            tap_en <= tap_en_next;

endmodule

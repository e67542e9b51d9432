// ============================================================================
// csa_model_tb.sv   DC points and swept sine of the real-number model
// ============================================================================

`timescale 1ns / 1ps

module csa_model_tb #(
    // Model, 20 V/V range
    parameter real    GAIN_20    = 20.0,
    parameter real    F0_20      = 150.0e6,  // Hz
    parameter real    ZETA_20    = 0.65,
    parameter real    OFFSET_20  = 0.0,      // V, input-referred
    parameter real    STEP_20    = 0.4e-3,   // V per trim code

    // Model, 5 V/V range
    parameter real    GAIN_5     = 5.0,
    parameter real    F0_5       = 150.0e6,
    parameter real    ZETA_5     = 0.65,
    parameter real    OFFSET_5   = 0.0,
    parameter real    STEP_5     = 0.4e-3,

    // DC points at code 0, +CODE and -CODE
    parameter real    PROBE      = 1.0e-3,   // V, differential input
    parameter integer CODE       = 8,
    parameter real    HOLD       = 20.0,     // decay time constants before a reading

    // Sine sweep, POINTS frequencies from F_LOW up
    parameter real    F_LOW      = 20.0e6,   // Hz
    parameter integer PER_DECADE = 40,
    parameter integer POINTS     = 69,
    parameter real    AMPLITUDE  = 1.0e-3,   // V, differential input
    parameter real    WINDOW     = 10.0,     // ns, least correlation window
    parameter real    SETTLE     = 10.0,     // decay time constants before a reading

    parameter real    DT         = 0.002     // ns
);

    localparam real PI  = 3.14159265358979;
    localparam real VCM = 0.1;

    real        inp, inn, outp, outn;
    real        vid;
    logic       rng5;
    logic [5:0] trim;

    assign inp = VCM + 0.5 * vid;
    assign inn = VCM - 0.5 * vid;

    csa_model #(
        .GAIN_20 (GAIN_20), .F0_20 (F0_20), .ZETA_20 (ZETA_20),
        .OFFSET_20 (OFFSET_20), .STEP_20 (STEP_20),
        .GAIN_5 (GAIN_5), .F0_5 (F0_5), .ZETA_5 (ZETA_5),
        .OFFSET_5 (OFFSET_5), .STEP_5 (STEP_5),
        .DT (DT)
    ) dut (
        .inp (inp), .inn (inn), .rng5 (rng5), .trim (trim), .outp (outp), .outn (outn)
    );

    // ========================================================================
    // Helpers
    // ========================================================================

    // Slowest decay of the range's two-pole response, in ns
    function automatic real time_constant(input logic high);
        real f0, zeta, omega;
        f0    = high ? F0_5   : F0_20;
        zeta  = high ? ZETA_5 : ZETA_20;
        omega = 2.0 * PI * f0 * 1.0e-9;
        if (zeta > 1.0)
            return 1.0 / (omega * (zeta - $sqrt(zeta * zeta - 1.0)));
        return 1.0 / (omega * zeta);
    endfunction

    function automatic logic [5:0] code_bits(input integer code);
        integer magnitude;
        magnitude = code < 0 ? -code : code;
        return {code < 0, magnitude[4:0]};
    endfunction

    task automatic dc_point(input logic high, input integer code, input real level);
        trim = code_bits(code);
        vid  = level;
        #(HOLD * time_constant(high));
        $display("dc %0d %0d %.12e %.12e", high, code, level, outp - outn);
    endtask

    // Amplitude ratio of the output to the input by correlation with the
    // input's own frequency, over whole periods after the settling time
    task automatic sine_point(input logic high, input real frequency);
        real    omega, start, t, period, settle;
        real    in_re, in_im, out_re, out_im;
        integer periods, settle_steps, window_steps, step;

        omega        = 2.0 * PI * frequency * 1.0e-9;
        period       = 1.0e9 / frequency;
        periods      = $ceil(WINDOW / period);
        settle       = SETTLE * time_constant(high);
        settle_steps = $rtoi($ceil(settle / DT));
        window_steps = $rtoi(periods * period / DT + 0.5);
        in_re  = 0.0;
        in_im  = 0.0;
        out_re = 0.0;
        out_im = 0.0;

        trim  = code_bits(0);
        start = $realtime;
        for (step = 0; step < settle_steps + window_steps; step++) begin
            t   = $realtime - start;
            vid = AMPLITUDE * $sin(omega * t);
            #(DT);
            if (step >= settle_steps) begin
                in_re  += vid * $cos(omega * t);
                in_im  -= vid * $sin(omega * t);
                out_re += (outp - outn) * $cos(omega * t);
                out_im -= (outp - outn) * $sin(omega * t);
            end
        end
        $display("sine %0d %.12e %.12e", high, frequency,
                 $sqrt(out_re * out_re + out_im * out_im) / $sqrt(in_re * in_re + in_im * in_im));
        vid = 0.0;
    endtask

    // ========================================================================
    // Runs
    // ========================================================================

    integer code;

    initial begin
        vid  = 0.0;
        trim = code_bits(0);
        rng5 = 1'b0;
        $display("model 0 %.12e %.12e %.12e %.12e %.12e", GAIN_20, F0_20, ZETA_20, OFFSET_20, STEP_20);
        $display("model 1 %.12e %.12e %.12e %.12e %.12e", GAIN_5, F0_5, ZETA_5, OFFSET_5, STEP_5);

        for (int range = 0; range < 2; range++) begin
            rng5 = range[0];

            // DC at code 0 and at one code of each sign
            for (int index = 0; index < 3; index++) begin
                code = index == 0 ? 0 : (index == 1 ? CODE : -CODE);
                dc_point(rng5, code, 0.0);
                dc_point(rng5, code, PROBE);
            end

            // Sine sweep on a log grid
            for (int index = 0; index < POINTS; index++)
                sine_point(rng5, F_LOW * 10.0 ** (1.0 * index / PER_DECADE));
        end

        $display("end");
        $finish(0);
    end

endmodule

// ============================================================================
// csa_model.sv   Real-number model of the current-sense amplifier
// ============================================================================

`timescale 1ns / 1ps

module csa_model #(
    // Defaults are the model bench's fit at tt on the extracted core

    // 20 V/V range
    parameter real GAIN_20   = 20.31,     // V/V
    parameter real F0_20     = 147.1e6,   // Hz
    parameter real ZETA_20   = 0.677,
    parameter real OFFSET_20 = 0.0,       // V, input-referred
    parameter real STEP_20   = 0.389e-3,  // V per trim code, input-referred

    // 5 V/V range
    parameter real GAIN_5    = 5.048,
    parameter real F0_5      = 146.6e6,
    parameter real ZETA_5    = 0.674,
    parameter real OFFSET_5  = 0.0,
    parameter real STEP_5    = 0.407e-3,

    // Output common mode (V) and integration step (ns)
    parameter real VOCM      = 0.45,
    parameter real DT        = 0.002
) (
    input  real        inp,
    input  real        inn,
    input  logic       rng5,
    input  logic [5:0] trim,
    output real        outp,
    output real        outn
);

    localparam real PI = 3.14159265358979;

    real gain, f0, zeta, offset, step;
    real code, vid, target;
    real omega, x, dx, h, last;

    // Range parameters
    assign gain   = rng5 ? GAIN_5   : GAIN_20;
    assign f0     = rng5 ? F0_5     : F0_20;
    assign zeta   = rng5 ? ZETA_5   : ZETA_20;
    assign offset = rng5 ? OFFSET_5 : OFFSET_20;
    assign step   = rng5 ? STEP_5   : STEP_20;

    // Signed trim code, trim[5] = 1 lowers outp - outn
    assign code = trim[5] ? -1.0 * trim[4:0] : 1.0 * trim[4:0];

    // Two-pole response
    //   x'' = omega^2 (A (vid + offset + code step) - x) - 2 zeta omega x'
    // integrated by semi-implicit Euler; the step is held small against
    // 1/omega so that the bandwidth error stays well under 1%.
    // #(DT) is rounded to the time precision of the simulation, so the step
    // h is read from the clock rather than taken as DT, which would shift f0.
    initial begin
        x    = 0.0;
        dx   = 0.0;
        last = $realtime;
        forever begin
            #(DT);
            h      = $realtime - last;
            last   = $realtime;
            vid    = inp - inn;
            target = gain * (vid + offset + code * step);
            omega  = 2.0 * PI * f0 * 1.0e-9;
            dx     = dx + h * (omega * omega * (target - x) - 2.0 * zeta * omega * dx);
            x      = x + h * dx;
        end
    end

    assign outp = VOCM + 0.5 * x;
    assign outn = VOCM - 0.5 * x;

endmodule

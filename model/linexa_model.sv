// ==============================================================================
// linexa_model.sv -- real-number model of the LINEXA channel
// ==============================================================================
// The defaults are the typical corner's values. The model bench overrides every
// fitted parameter from its own block runs at each corner.

`timescale 1ns / 1ps

module linexa_model #(
    // transconductor and string
    parameter real N             = 1.35,       // slope factor in exp(VP / (N^2 UT))
    parameter real N_DAC         = 1.43,       // exponent of the Ib law, I0 ~ Ib^(-1/N_DAC)
    parameter real I_SCALE       = 6.06,       // W3/Wr2 (W1/Wr1)^(1/n) and what the fit adds
    parameter real VP_SCALE      = 1.0,        // tap voltage against the design law
    parameter real VP_OFFSET     = 0.0,        // V
    parameter real I0_OFFSET_DB  = 0.0,        // mismatch draw, not fitted

    // gain stage
    parameter real K_STAGE       = 1.014,      // gain against I0 / (2 IL)
    parameter real I_SPEC_PAIR   = 20.0e-6,    // A, specific current of one pair side
    parameter real C_LOAD        = 2.0e-12,    // F a side
    parameter real C_STAGE       = 0.3e-12,    // F a side, stage's own
    parameter real G_OUT_SCALE   = 1.0,        // output conductance against IL / (n UT)
    parameter real POLE_I0       = 0.0,        // share of I0 / (2 IL) in the output conductance

    // input amplifier
    parameter real C_IN          = 30.0e-12,   // F
    parameter real C_F           = 0.3e-12,    // F
    parameter real C_OTA         = 1.0e-12,    // F, OTA input
    parameter real A0_DB         = 84.0,       // OTA open-loop gain
    parameter real F_HIGHPASS    = 0.12,       // Hz, pseudo-resistor with Cf
    parameter real F_OTA         = 20.0e3,     // Hz, closed-loop pole of the input amplifier

    // noise referred to the input
    parameter real NOISE_WHITE   = 60.0e-9,    // V/rtHz
    parameter real NOISE_CORNER  = 30.0,       // Hz, 1/f corner
    parameter real G_PSEUDO      = 2.0e-13,    // S a side, pseudo-resistor and junctions

    // supply rejection
    parameter real PSRR_DB       = 89.0,       // at 1 kHz
    parameter real F_PSRR        = 1.0e6,      // Hz, zero of the supply path

    // comparator and output
    parameter real COMP_RATIO    = 12.6,       // I0 against IL at the trip
    parameter real V_CM          = 0.9,        // V
    parameter real STEP_S        = 1.0e-6      // s, time step of the band sections
) (
    input  real        inp,
    input  real        inn,
    input  real        vdd,
    input  real        il,
    input  real        ib,
    input  real        vptat,
    input  logic [3:0] gain_code,
    input  logic [5:0] ib_code,
    input  logic       cal,
    input  logic       cmp_rst,
    output real        outp,
    output real        outn,
    output real        i0,
    output logic       comp
);

    localparam real PI        = 3.14159265358979;
    localparam real K_OVER_Q  = 8.617333262e-5;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T_REF     = 300.15;
    localparam real VPTAT_REF = 0.25;
    localparam real UNITS     = 23.0;
    localparam real BELOW     = 2.0;

    // ------------------------------------------------------------------------
    // Temperature from the PTAT line
    // ------------------------------------------------------------------------
    function automatic real kelvin(input real ptat);
        kelvin = (ptat > 0.0) ? T_REF * ptat / VPTAT_REF : T_REF;
    endfunction

    function automatic real thermal_voltage(input real ptat);
        thermal_voltage = K_OVER_Q * kelvin(ptat);
    endfunction

    // ------------------------------------------------------------------------
    // Transconductor
    // ------------------------------------------------------------------------
    function automatic real tap_voltage(input integer code, input real ptat);
        tap_voltage = VP_SCALE * (BELOW + code) / UNITS * ptat + VP_OFFSET;
    endfunction

    function automatic real dac_current(input integer code, input real bench_ib);
        dac_current = 10.0 * bench_ib * (32.0 + code) / 64.0;
    endfunction

    function automatic real tail_current(input integer code, input integer dac_code,
                                         input real bench_il, input real bench_ib, input real ptat);
        real ut, ib_dac;
        ut     = thermal_voltage(ptat);
        ib_dac = dac_current(dac_code, bench_ib);
        if (bench_il <= 0.0 || ib_dac <= 0.0 || ptat <= 0.0)
            tail_current = 0.0;
        else
            tail_current = I_SCALE * bench_il * (bench_il / ib_dac) ** (1.0 / N_DAC)
                           * $exp(tap_voltage(code, ptat) / (N * N * ut))
                           * 10.0 ** (I0_OFFSET_DB / 20.0);
    endfunction

    // ------------------------------------------------------------------------
    // Gain stage
    // ------------------------------------------------------------------------
    // EKV's gm/ID falls as 2 / (1 + sqrt(1 + 4 IC)) once the pair leaves weak
    // inversion. The diodes run at a fixed IL, so K_STAGE holds their share.
    function automatic real inversion_factor(input real current);
        inversion_factor = 2.0 / (1.0 + $sqrt(1.0 + 4.0 * current / I_SPEC_PAIR));
    endfunction

    function automatic real stage_gain(input real tail, input real bench_il);
        stage_gain = (bench_il > 0.0)
                   ? K_STAGE * tail / (2.0 * bench_il) * inversion_factor(tail / 2.0) : 0.0;
    endfunction

    function automatic real stage_pole(input real tail, input real bench_il, input real ptat);
        real conductance;
        conductance = G_OUT_SCALE * bench_il / (N * thermal_voltage(ptat))
                    * (1.0 + POLE_I0 * tail / (2.0 * bench_il));
        stage_pole = conductance / (2.0 * PI * (C_LOAD + C_STAGE));
    endfunction

    // ------------------------------------------------------------------------
    // Input amplifier
    // ------------------------------------------------------------------------
    function automatic real ccia_gain();
        real a0, noise_gain;
        a0         = 10.0 ** (A0_DB / 20.0);
        noise_gain = (C_IN + C_F + C_OTA) / C_F;
        ccia_gain  = (C_IN / C_F) / (1.0 + noise_gain / a0);
    endfunction

    // ------------------------------------------------------------------------
    // Gain against code and frequency
    // ------------------------------------------------------------------------
    function automatic real band_magnitude(input real f, input real tail, input real bench_il,
                                           input real ptat);
        real high, low_ota, low_stage;
        high      = (f / F_HIGHPASS) / $sqrt(1.0 + (f / F_HIGHPASS) ** 2);
        low_ota   = 1.0 / $sqrt(1.0 + (f / F_OTA) ** 2);
        low_stage = 1.0 / $sqrt(1.0 + (f / stage_pole(tail, bench_il, ptat)) ** 2);
        band_magnitude = high * low_ota * low_stage;
    endfunction

    function automatic real gain_at(input integer code, input integer dac_code, input real f,
                                    input real bench_il, input real bench_ib, input real ptat);
        real tail;
        tail    = tail_current(code, dac_code, bench_il, bench_ib, ptat);
        gain_at = ccia_gain() * stage_gain(tail, bench_il) * band_magnitude(f, tail, bench_il, ptat);
    endfunction

    function automatic real gain_db(input integer code, input integer dac_code, input real f);
        gain_db = 20.0 * $log10(gain_at(code, dac_code, f, il, ib, vptat));
    endfunction

    // ------------------------------------------------------------------------
    // Noise referred to the input
    // ------------------------------------------------------------------------
    // The pseudo-resistors' 4kT G of each side is referred through Cin.
    function automatic real pseudo_density_sq(input real f, input real ptat);
        pseudo_density_sq = 2.0 * 4.0 * BOLTZMANN * kelvin(ptat) * G_PSEUDO
                          / (2.0 * PI * f * C_IN) ** 2;
    endfunction

    function automatic real noise_density(input real f);
        noise_density = $sqrt(NOISE_WHITE ** 2 * (1.0 + NOISE_CORNER / f) + pseudo_density_sq(f, vptat));
    endfunction

    function automatic real noise_rms(input real low, input real high);
        real white, flicker, pseudo;
        white     = NOISE_WHITE ** 2 * (high - low);
        flicker   = NOISE_WHITE ** 2 * NOISE_CORNER * $ln(high / low);
        pseudo    = pseudo_density_sq(1.0, vptat) * (1.0 / low - 1.0 / high);
        noise_rms = $sqrt(white + flicker + pseudo);
    endfunction

    // ------------------------------------------------------------------------
    // Supply rejection
    // ------------------------------------------------------------------------
    function automatic real psrr_db(input real f);
        psrr_db = PSRR_DB - 10.0 * $log10((1.0 + (f / F_PSRR) ** 2) / (1.0 + (1.0e3 / F_PSRR) ** 2));
    endfunction

    // ------------------------------------------------------------------------
    // Tail current and comparator
    // ------------------------------------------------------------------------
    // While cal is high M2, a copy of M3, holds the tail, so I0 does not move.
    always @* begin
        i0 = tail_current(int'(gain_code), int'(ib_code), il, ib, vptat);
        if (cmp_rst)
            comp = 1'bx;
        else
            comp = (i0 > COMP_RATIO * il) ? 1'b0 : 1'b1;
    end

    // ------------------------------------------------------------------------
    // Band in time
    // ------------------------------------------------------------------------
    // One discrete first-order section a pole at STEP_S. The supply enters
    // referred to the input by the rejection at 1 kHz.
    real highpass_state, supply_state, ota_state, stage_state;
    real gain_now, supply_share, vid, vod, pole_stage;

    function automatic real section(input real f);
        section = 1.0 - $exp(-2.0 * PI * f * STEP_S);
    endfunction

    initial begin
        highpass_state = 0.0;
        supply_state   = 0.0;
        ota_state      = 0.0;
        stage_state    = 0.0;
        outp           = V_CM;
        outn           = V_CM;

        // start at rest with the present inputs
        #(STEP_S * 1.0e9);
        highpass_state = inp - inn;
        supply_state   = vdd;

        forever begin
            #(STEP_S * 1.0e9);
            gain_now     = ccia_gain() * stage_gain(i0, il);
            supply_share = 10.0 ** (-psrr_db(1.0e3) / 20.0);
            pole_stage   = stage_pole(i0, il, vptat);

            highpass_state = highpass_state + section(F_HIGHPASS) * ((inp - inn) - highpass_state);
            supply_state   = supply_state + section(F_HIGHPASS) * (vdd - supply_state);
            vid            = (inp - inn) - highpass_state;
            ota_state      = ota_state + section(F_OTA) * (vid + supply_share * (vdd - supply_state) - ota_state);
            stage_state    = stage_state + section(pole_stage) * (gain_now * ota_state - stage_state);

            vod  = stage_state;
            outp = V_CM + vod / 2.0;
            outn = V_CM - vod / 2.0;
            if (outp > vdd) outp = vdd;
            if (outp < 0.0) outp = 0.0;
            if (outn > vdd) outn = vdd;
            if (outn < 0.0) outn = 0.0;
        end
    end

endmodule

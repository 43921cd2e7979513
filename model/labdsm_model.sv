// ==============================================================================
// labdsm_model.sv    real-number model of the labdsm loop
// ==============================================================================
// Every parameter comes from block runs at the corner, written by model/params.py
// into params.svh in the run folder, which is included below.
`timescale 1ns / 1ps

module labdsm_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dwa_en,
    input  logic [4:0] trim,
    input  real        vin,
    input  real        ripple,
    output logic [7:0] therm,
    output logic [7:0] sel,
    output logic [3:0] dout
);

    // --------------------------------------------------------------------------
    // Parameters of the corner
    // --------------------------------------------------------------------------
    localparam int UNITS  = 8;
    localparam int TABLE  = 64;
    localparam int POLES  = 9;
    localparam int CHARGE = 5;
    localparam int MEMORY = 2;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI        = 3.14159265358979;

    real fclk;                 // clock, Hz
    real t_integrate;          // integrating time of phase 2, s
    real vref;                 // VREFP - VREFN, V
    real c1 [UNITS];           // dac1 units, differential, F
    real ci1;                  // int1 integrating capacitance, F
    real cp1;                  // int1 summing-node parasitic, F
    real ctrim;                // trim capacitance on the summing node, F
    real c2 [UNITS];           // dac2 units, F
    real ci2;                  // int2 integrating capacitance, F
    real gain2;                // ota2 DC gain, V/V
    real threshold [UNITS];    // comparator thresholds, V diff
    real crossover;            // ota1 loop crossover in the integrating phase, Hz
    real slew;                 // int1 output slew rate, V/s, or 0 for none
    int  error_points;         // ota1 virtual-ground error table
    real error_out [TABLE];
    real error_in  [TABLE];
    real charge_poly      [CHARGE];      // int1 sampled input, from the first order up
    real memory_low_poly  [MEMORY + 1];  // memory eps(vin) of SEL0 to SEL3's units, from the constant up
    real memory_high_poly [MEMORY + 1];  // memory eps(vin) of SEL4 to SEL7's units, from the constant up
    real charge2_poly     [CHARGE + 1];  // int2 sampled input, from the constant term up
    real swing1_low, swing1_high;        // int1 output clip levels, V diff
    real swing2_low, swing2_high;        // int2 output clip levels, V diff
    real offset;               // input-referred offset at TRIM 0, V
    real trim_step [5];        // input-referred step of each TRIM bit, V
    real supply;               // input-referred AVDD sensitivity, V/V
    real kelvin;               // temperature of the corner
    real thermal_density;      // ota1 input noise density, V/rtHz, from .noise
    real flicker_rms;          // ota1 input flicker, 20 Hz to 10 kHz, V rms, from .noise
    int  noise_on;             // 0 leaves every noise source out
    int  seed;

    initial begin
        `include "params.svh"
    end

    // --------------------------------------------------------------------------
    // Noise sources
    // --------------------------------------------------------------------------
    real sigma_sampling;       // kT/C of Cs1 and the trim, input-referred, per cycle
    real sigma_thermal;        // ota1 thermal noise sampled once a cycle, input-referred
    real sigma_second;         // kT/C of Cs2 at the int2 input
    real referral;             // summing-node noise to the input
    real pole [POLES];
    real weight [POLES];
    real flicker_state [POLES];

    // Box-Muller gives two independent draws from each pair of uniforms, and
    // the second is kept for the next call, since the draws take about a
    // third of a cycle's time.
    real spare;
    bit  spare_ready = 1'b0;

    function automatic real gaussian();
        real u1, u2, radius;
        if (spare_ready) begin
            spare_ready = 1'b0;
            return spare;
        end
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        radius      = $sqrt(-2.0 * $ln(u1));
        spare       = radius * $sin(2.0 * PI * u2);
        spare_ready = 1'b1;
        return radius * $cos(2.0 * PI * u2);
    endfunction

    // One-sided density of a first-order section x[n] = p x[n-1] + w[n], w of unit variance
    function automatic real section_density(real p, real frequency);
        real omega;
        omega = 2.0 * PI * frequency / fclk;
        return 2.0 / fclk / (1.0 + p * p - 2.0 * p * $cos(omega));
    endfunction

    // Flicker noise as first-order sections two per decade from 10 Hz, each
    // weighted by its corner so that the sum falls as 1/f, scaled to the
    // in-band integral that .noise gives.
    task automatic flicker_setup();
        real corner, band, frequency, step, density, previous, scale;
        for (int k = 0; k < POLES; k++) begin
            corner        = 10.0 * $pow(10.0, k / 2.0);
            pole[k]       = $exp(-2.0 * PI * corner / fclk);
            weight[k]     = $sqrt(1.0 / corner) * (1.0 - pole[k]);
            flicker_state[k] = 0.0;
        end
        band     = 0.0;
        previous = 0.0;
        step     = $pow(10.0, 0.01);
        frequency = 20.0;
        while (frequency < 10.0e3) begin
            density = 0.0;
            for (int k = 0; k < POLES; k++)
                density += weight[k] * weight[k] * section_density(pole[k], frequency);
            band += density * frequency * (step - 1.0);
            frequency *= step;
        end
        scale = (band > 0.0) ? flicker_rms / $sqrt(band) : 0.0;
        for (int k = 0; k < POLES; k++)
            weight[k] *= scale;
    endtask

    function automatic real flicker_sample();
        real total;
        total = 0.0;
        for (int k = 0; k < POLES; k++) begin
            flicker_state[k] = pole[k] * flicker_state[k] + weight[k] * gaussian();
            total += flicker_state[k];
        end
        return total;
    endfunction

    real cs1;
    real zero_error;           // ota1's virtual-ground error at zero output
    real error_pitch;          // mean spacing of the virtual-ground table

    initial begin
        #0;
        cs1 = 0.0;
        for (int k = 0; k < UNITS; k++)
            cs1 += c1[k];
        referral       = (cs1 + ctrim) / cs1;
        sigma_sampling = $sqrt(4.0 * BOLTZMANN * kelvin * (cs1 + ctrim)) / cs1;
        sigma_thermal  = referral * thermal_density * $sqrt(PI / 2.0 * crossover);
        sigma_second   = $sqrt(4.0 * BOLTZMANN * kelvin / (c2[0] * UNITS));
        flicker_setup();
        error_pitch = (error_out[error_points - 1] - error_out[0]) / (error_points - 1);
        zero_error  = ground_error_raw(0.0);
    end

    // --------------------------------------------------------------------------
    // Tables and polynomials
    // --------------------------------------------------------------------------
    // The virtual-ground table is straight lines between points, extended at
    // the ends. Its points lie nearly evenly, so the segment is guessed from
    // the mean spacing and then moved to the one that holds the output, since
    // this runs several times a cycle.
    function automatic real ground_error_raw(real out);
        int k;
        k = $rtoi((out - error_out[0]) / error_pitch) + 1;
        if (k < 1)
            k = 1;
        if (k > error_points - 1)
            k = error_points - 1;
        while (k < error_points - 1 && out > error_out[k])
            k++;
        while (k > 1 && out < error_out[k - 1])
            k--;
        return error_in[k - 1] + (error_in[k] - error_in[k - 1]) * (out - error_out[k - 1]) / (error_out[k] - error_out[k - 1]);
    endfunction

    // virtual-ground error of ota1 against its differential output, its offset taken out
    function automatic real ground_error(real out);
        return ground_error_raw(out) - zero_error;
    endfunction

    // int1 sampled input, in volts of an ideal Cs1
    function automatic real sampled(real level);
        real total;
        total = 0.0;
        for (int k = CHARGE - 1; k >= 0; k--)
            total = (total + charge_poly[k]) * level;
        return total;
    endfunction

    // share of a bottom plate's previous reference left in its sample, for
    // the units of SEL0 to SEL3 or of SEL4 to SEL7
    function automatic real memory(real level, bit high_half);
        real total;
        total = 0.0;
        for (int k = MEMORY; k >= 0; k--)
            total = total * level + (high_half ? memory_high_poly[k] : memory_low_poly[k]);
        return total;
    endfunction

    // int2 sampled input, in volts of an ideal Cs2
    function automatic real sampled2(real level);
        real total;
        total = 0.0;
        for (int k = CHARGE; k >= 0; k--)
            total = total * level + charge2_poly[k];
        return total;
    endfunction

    function automatic real clipped(real value, real low, real high);
        return (value < low) ? low : (value > high) ? high : value;
    endfunction

    // --------------------------------------------------------------------------
    // Settling of int1 in phase 2
    // --------------------------------------------------------------------------
    // A linear step settles with the loop's time constant; a larger one slews
    // first and then settles from where the slope falls to the slew rate.
    function automatic real settled(real step);
        real tau, sign, slewing;
        tau  = 1.0 / (2.0 * PI * crossover);
        sign = (step < 0.0) ? -1.0 : 1.0;
        if (slew <= 0.0 || sign * step <= slew * tau)
            return step * (1.0 - $exp(-t_integrate / tau));
        slewing = sign * step / slew - tau;
        if (slewing >= t_integrate)
            return sign * slew * t_integrate;
        return step - sign * slew * tau * $exp(-(t_integrate - slewing) / tau);
    endfunction

    // --------------------------------------------------------------------------
    // Loop state
    // --------------------------------------------------------------------------
    real v1, v2;               // integrator outputs, V diff
    real held1;                // int1 output that Cs2 samples in phase 1
    real sample_unit [UNITS];  // input sampled by each dac1 unit in phase 1, with its noise
    real injected;             // trim, offset and supply, input-referred

    initial begin
        v1    = 0.0;
        v2    = 0.0;
        therm = 8'd0;
    end

    // Strobe and sampling at the start of phase 1. Each bottom plate keeps a
    // share of the reference that sel gave it in the last phase 2.
    always @(posedge clk) begin
        real common, low_share, high_share;
        for (int k = 0; k < UNITS; k++)
            therm[k] <= (v2 > threshold[k]);
        held1      = v1;
        common     = sampled(vin);
        low_share  = memory(vin, 1'b0);
        high_share = memory(vin, 1'b1);
        if (noise_on != 0)
            common += sigma_sampling * gaussian() + sigma_thermal * gaussian() + referral * flicker_sample();
        for (int k = 0; k < UNITS; k++)
            sample_unit[k] = common + ((k < UNITS / 2) ? low_share : high_share) * ((sel[k] ? vref : -vref) - vin);
    end

    // DWA register on the fall of phase 1, as on the chip
    dwa_top logic_core (
        .clk    (clk),
        .rst_n  (rst_n),
        .dwa_en (dwa_en),
        .therm  (therm),
        .sel    (sel),
        .dout   (dout)
    );

    // integration in phase 2, once sel has settled
    always @(negedge clk) begin
        real charge, target, previous, trimmed, held_error, input2;
        #5;

        trimmed = 0.0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (trim[bit_index])
                trimmed += trim_step[bit_index];
        injected = offset + trimmed + supply * ripple;

        // int1 charge balance, C * V
        charge = cs1 * injected;
        for (int k = 0; k < UNITS; k++)
            charge += c1[k] * (sample_unit[k] - (sel[k] ? vref : -vref));

        // Ci1 (v1 - v1') = Q + (Ci1 + Cp + Cs1 + Ctrim) e(v1) - (Ci1 + Cp) e(v1'),
        // solved by iteration since e is small
        previous   = v1;
        held_error = (ci1 + cp1) * ground_error(previous);
        target     = previous + charge / ci1;
        for (int pass = 0; pass < 4; pass++)
            target = previous + (charge + (ci1 + cp1 + cs1 + ctrim) * ground_error(target) - held_error) / ci1;
        v1 = clipped(previous + settled(target - previous), swing1_low, swing1_high);

        // int2 with a finite-gain leak, the thermometer code on dac2
        charge = 0.0;
        input2 = sampled2(held1);
        for (int k = 0; k < UNITS; k++)
            charge += c2[k] * (input2 - (therm[k] ? vref : -vref));
        if (noise_on != 0)
            charge += c2[0] * UNITS * sigma_second * gaussian();
        v2 = (v2 * (1.0 + 1.0 / gain2) + charge / ci2) / (1.0 + (1.0 + c2[0] * UNITS / ci2) / gain2);
        v2 = clipped(v2, swing2_low, swing2_high);
    end

endmodule

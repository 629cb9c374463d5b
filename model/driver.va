`include "constants.vams"
`include "disciplines.vams"

module jarrah_driver(din, ncode0, ncode1, ncode2, pcode0, pcode1, pcode2, pad, vdd, vddio, vss);
    inout din, ncode0, ncode1, ncode2, pcode0, pcode1, pcode2, pad, vdd, vddio, vss;
    electrical din, ncode0, ncode1, ncode2, pcode0, pcode1, pcode2, pad, vdd, vddio, vss;

    // predriver and shifter lag, then gate, of each segment (states run from 0 to 1)
    electrical lag_n0, lag_n1, lag_n2, gate_n0, gate_n1, gate_n2;
    electrical lag_p0, lag_p1, lag_p2, gate_p0, gate_p1, gate_p2;

    // pad slope in V/ns
    electrical slope;

    // conditions of the fit
    parameter real temp_fit = 25;
    parameter real vddio_fit = 3.3 from (0:inf);

    // pull-down unit stack
    parameter real k_n = 4e-3 from (0:inf);
    parameter real vth_n = 0.5;
    parameter real alpha_n = 1.3 from (0:inf);
    parameter real vsat_n = 0.2 from (0:inf);
    parameter real lambda_n = 0;
    parameter real tc_vth_n = -1e-3;
    parameter real mobility_n = 1.5;
    parameter real k_vddio_n = 0;

    // pull-up unit stack, and its gate drive VDDIO - PG
    parameter real k_p = 4e-3 from (0:inf);
    parameter real vth_p = 0.5;
    parameter real alpha_p = 1.3 from (0:inf);
    parameter real vsat_p = 0.4 from (0:inf);
    parameter real lambda_p = 0;
    parameter real tc_vth_p = -1e-3;
    parameter real mobility_p = 1.5;
    parameter real k_vddio_p = 0;
    parameter real drive_p0 = 1.8;
    parameter real drive_p1 = 1.8;
    parameter real drive_p2 = 1.8;
    parameter real drive_p_shared = 0;
    parameter real drive_p_vddio = 0;
    parameter real drive_p_tc = 0;

    // lag and gate time constants of each segment, on and off
    parameter real delay_n_on0 = 3e-9 from (0:inf);
    parameter real delay_n_on1 = 3e-9 from (0:inf);
    parameter real delay_n_on2 = 3e-9 from (0:inf);
    parameter real delay_n_off0 = 1e-9 from (0:inf);
    parameter real delay_n_off1 = 1e-9 from (0:inf);
    parameter real delay_n_off2 = 1e-9 from (0:inf);
    parameter real gate_n_on0 = 0.3e-9 from (0:inf);
    parameter real gate_n_on1 = 0.3e-9 from (0:inf);
    parameter real gate_n_on2 = 0.3e-9 from (0:inf);
    parameter real gate_n_off0 = 0.1e-9 from (0:inf);
    parameter real gate_n_off1 = 0.1e-9 from (0:inf);
    parameter real gate_n_off2 = 0.1e-9 from (0:inf);
    parameter real delay_p_on0 = 3e-9 from (0:inf);
    parameter real delay_p_on1 = 3e-9 from (0:inf);
    parameter real delay_p_on2 = 3e-9 from (0:inf);
    parameter real delay_p_off0 = 1e-9 from (0:inf);
    parameter real delay_p_off1 = 1e-9 from (0:inf);
    parameter real delay_p_off2 = 1e-9 from (0:inf);
    parameter real gate_p_on0 = 0.3e-9 from (0:inf);
    parameter real gate_p_on1 = 0.3e-9 from (0:inf);
    parameter real gate_p_on2 = 0.3e-9 from (0:inf);
    parameter real gate_p_off0 = 0.3e-9 from (0:inf);
    parameter real gate_p_off1 = 0.3e-9 from (0:inf);
    parameter real gate_p_off2 = 0.3e-9 from (0:inf);

    // pad capacitance at pad voltages 0, 0.1 ... 1.0 of VDDIO: with every unit off, and added
    // by each unit that is on, pulling up or pulling down
    parameter real cap_base0 = 5e-12;
    parameter real cap_base1 = 5e-12;
    parameter real cap_base2 = 5e-12;
    parameter real cap_base3 = 5e-12;
    parameter real cap_base4 = 5e-12;
    parameter real cap_base5 = 5e-12;
    parameter real cap_base6 = 5e-12;
    parameter real cap_base7 = 5e-12;
    parameter real cap_base8 = 5e-12;
    parameter real cap_base9 = 5e-12;
    parameter real cap_base10 = 5e-12;
    parameter real cap_up0 = 0;
    parameter real cap_up1 = 0;
    parameter real cap_up2 = 0;
    parameter real cap_up3 = 0;
    parameter real cap_up4 = 0;
    parameter real cap_up5 = 0;
    parameter real cap_up6 = 0;
    parameter real cap_up7 = 0;
    parameter real cap_up8 = 0;
    parameter real cap_up9 = 0;
    parameter real cap_up10 = 0;
    parameter real cap_down0 = 0;
    parameter real cap_down1 = 0;
    parameter real cap_down2 = 0;
    parameter real cap_down3 = 0;
    parameter real cap_down4 = 0;
    parameter real cap_down5 = 0;
    parameter real cap_down6 = 0;
    parameter real cap_down7 = 0;
    parameter real cap_down8 = 0;
    parameter real cap_down9 = 0;
    parameter real cap_down10 = 0;

    // off-state conductance of the pad, which keeps it defined with both sides off
    parameter real leakage = 1e-9 from [0:inf);

    // smoothing of the overdrive's floor and of the logic thresholds
    parameter real softness = 0.04 from (0:inf);
    parameter real threshold_width = 0.005 from (0:inf);

    analog function real step;
        input x, width;
        real x, width;
        step = 0.5 * (1 + tanh(x / width));
    endfunction

    analog function real hat;
        input x;
        real x;
        hat = max(0, 1 - abs(x));
    endfunction

    // the drain slope is held at its value at the rail for a pad outside the rails, so that a
    // negative lambda can never turn the current round there and make a false operating point
    analog function real unit_current;
        input vgs, vds, k, vth, alpha, vsat, lambda, softness, span;
        real vgs, vds, k, vth, alpha, vsat, lambda, softness, span;
        real excess, overdrive;
        begin
            excess = (vgs - vth) / softness;
            if (excess > 40)
                overdrive = vgs - vth;
            else if (excess < -30)
                overdrive = softness * exp(excess);
            else
                overdrive = softness * ln(1 + exp(excess));
            unit_current = k * pow(overdrive, alpha) * tanh(vds / vsat) * (1 + lambda * min(abs(vds), span));
        end
    endfunction

    real supply, io, input_level, warming;
    real vth_n_now, vth_p_now, k_n_now, k_p_now;
    real enable_n0, enable_n1, enable_n2, enable_p0, enable_p1, enable_p2, active_p;
    real high, target, drive, pull_down, pull_up, units_up, units_down, position, cap;

    analog begin
        supply = max(V(vdd, vss), 0.1);
        io = max(V(vddio, vss), 0.1);
        input_level = V(din, vss) / supply;

        // process at the fit, moved by temperature and VDDIO
        warming = $temperature / (temp_fit + `P_CELSIUS0);
        vth_n_now = vth_n + tc_vth_n * ($temperature - temp_fit - `P_CELSIUS0);
        vth_p_now = vth_p + tc_vth_p * ($temperature - temp_fit - `P_CELSIUS0);
        k_n_now = k_n * pow(warming, -mobility_n) * (1 + k_vddio_n * (io - vddio_fit));
        k_p_now = k_p * pow(warming, -mobility_p) * (1 + k_vddio_p * (io - vddio_fit));

        enable_n0 = step(V(ncode0, vss) / supply - 0.5, 0.05);
        enable_n1 = step(V(ncode1, vss) / supply - 0.5, 0.05);
        enable_n2 = step(V(ncode2, vss) / supply - 0.5, 0.05);
        enable_p0 = step(V(pcode0, vss) / supply - 0.5, 0.05);
        enable_p1 = step(V(pcode1, vss) / supply - 0.5, 0.05);
        enable_p2 = step(V(pcode2, vss) / supply - 0.5, 0.05);
        active_p = enable_p0 + enable_p1 + enable_p2;

        // pull-down lags follow DIN low, pull-up lags DIN high. Each time constant is chosen by
        // where its state is heading, never by the state itself, which would chatter at rest, and
        // divides the drive so that ddt stays linear, which keeps OpenVAF from adding an implicit
        // equation that stalls the time step once the state has settled.
        high = step(input_level - 0.5, threshold_width);
        I(lag_n0) <+ 1n * (V(lag_n0) - (1 - input_level)) / (delay_n_off0 + (delay_n_on0 - delay_n_off0) * (1 - high));
        I(lag_n0) <+ 1n * ddt(V(lag_n0));
        I(lag_n1) <+ 1n * (V(lag_n1) - (1 - input_level)) / (delay_n_off1 + (delay_n_on1 - delay_n_off1) * (1 - high));
        I(lag_n1) <+ 1n * ddt(V(lag_n1));
        I(lag_n2) <+ 1n * (V(lag_n2) - (1 - input_level)) / (delay_n_off2 + (delay_n_on2 - delay_n_off2) * (1 - high));
        I(lag_n2) <+ 1n * ddt(V(lag_n2));

        I(lag_p0) <+ 1n * (V(lag_p0) - input_level) / (delay_p_off0 + (delay_p_on0 - delay_p_off0) * high);
        I(lag_p0) <+ 1n * ddt(V(lag_p0));
        I(lag_p1) <+ 1n * (V(lag_p1) - input_level) / (delay_p_off1 + (delay_p_on1 - delay_p_off1) * high);
        I(lag_p1) <+ 1n * ddt(V(lag_p1));
        I(lag_p2) <+ 1n * (V(lag_p2) - input_level) / (delay_p_off2 + (delay_p_on2 - delay_p_off2) * high);
        I(lag_p2) <+ 1n * ddt(V(lag_p2));

        // gates switch as their lag passes half way
        target = step(V(lag_n0) - 0.5, threshold_width);
        I(gate_n0) <+ 1n * (V(gate_n0) - target) / (gate_n_off0 + (gate_n_on0 - gate_n_off0) * target);
        I(gate_n0) <+ 1n * ddt(V(gate_n0));
        target = step(V(lag_n1) - 0.5, threshold_width);
        I(gate_n1) <+ 1n * (V(gate_n1) - target) / (gate_n_off1 + (gate_n_on1 - gate_n_off1) * target);
        I(gate_n1) <+ 1n * ddt(V(gate_n1));
        target = step(V(lag_n2) - 0.5, threshold_width);
        I(gate_n2) <+ 1n * (V(gate_n2) - target) / (gate_n_off2 + (gate_n_on2 - gate_n_off2) * target);
        I(gate_n2) <+ 1n * ddt(V(gate_n2));

        target = step(V(lag_p0) - 0.5, threshold_width);
        I(gate_p0) <+ 1n * (V(gate_p0) - target) / (gate_p_off0 + (gate_p_on0 - gate_p_off0) * target);
        I(gate_p0) <+ 1n * ddt(V(gate_p0));
        target = step(V(lag_p1) - 0.5, threshold_width);
        I(gate_p1) <+ 1n * (V(gate_p1) - target) / (gate_p_off1 + (gate_p_on1 - gate_p_off1) * target);
        I(gate_p1) <+ 1n * ddt(V(gate_p1));
        target = step(V(lag_p2) - 0.5, threshold_width);
        I(gate_p2) <+ 1n * (V(gate_p2) - target) / (gate_p_off2 + (gate_p_on2 - gate_p_off2) * target);
        I(gate_p2) <+ 1n * ddt(V(gate_p2));

        // segments of 1, 2 and 4 units, gate drive VDD below and VDDIO - PG above
        pull_down = unit_current(enable_n0 * V(gate_n0) * supply, V(pad, vss), k_n_now, vth_n_now, alpha_n, vsat_n, lambda_n, softness, io)
            + 2 * unit_current(enable_n1 * V(gate_n1) * supply, V(pad, vss), k_n_now, vth_n_now, alpha_n, vsat_n, lambda_n, softness, io)
            + 4 * unit_current(enable_n2 * V(gate_n2) * supply, V(pad, vss), k_n_now, vth_n_now, alpha_n, vsat_n, lambda_n, softness, io);

        // the shifters share VPS, so PG sits lower when more of them are on
        drive = drive_p_shared * (3 - active_p) + drive_p_vddio * (io - vddio_fit)
            + drive_p_tc * ($temperature - temp_fit - `P_CELSIUS0);
        pull_up = unit_current(enable_p0 * V(gate_p0) * (drive_p0 + drive), V(vddio, pad), k_p_now, vth_p_now, alpha_p, vsat_p, lambda_p, softness, io)
            + 2 * unit_current(enable_p1 * V(gate_p1) * (drive_p1 + drive), V(vddio, pad), k_p_now, vth_p_now, alpha_p, vsat_p, lambda_p, softness, io)
            + 4 * unit_current(enable_p2 * V(gate_p2) * (drive_p2 + drive), V(vddio, pad), k_p_now, vth_p_now, alpha_p, vsat_p, lambda_p, softness, io);

        I(pad, vss) <+ pull_down + leakage * V(pad, vss);
        I(vddio, pad) <+ pull_up;

        // pad capacitance, interpolated between its knots
        units_up = enable_p0 * V(gate_p0) + 2 * enable_p1 * V(gate_p1) + 4 * enable_p2 * V(gate_p2);
        units_down = enable_n0 * V(gate_n0) + 2 * enable_n1 * V(gate_n1) + 4 * enable_n2 * V(gate_n2);
        position = 10 * min(max(V(pad, vss) / io, 0), 1);
        cap = hat(position) * (cap_base0 + units_up * cap_up0 + units_down * cap_down0)
            + hat(position - 1) * (cap_base1 + units_up * cap_up1 + units_down * cap_down1)
            + hat(position - 2) * (cap_base2 + units_up * cap_up2 + units_down * cap_down2)
            + hat(position - 3) * (cap_base3 + units_up * cap_up3 + units_down * cap_down3)
            + hat(position - 4) * (cap_base4 + units_up * cap_up4 + units_down * cap_down4)
            + hat(position - 5) * (cap_base5 + units_up * cap_up5 + units_down * cap_down5)
            + hat(position - 6) * (cap_base6 + units_up * cap_up6 + units_down * cap_down6)
            + hat(position - 7) * (cap_base7 + units_up * cap_up7 + units_down * cap_down7)
            + hat(position - 8) * (cap_base8 + units_up * cap_up8 + units_down * cap_down8)
            + hat(position - 9) * (cap_base9 + units_up * cap_up9 + units_down * cap_down9)
            + hat(position - 10) * (cap_base10 + units_up * cap_up10 + units_down * cap_down10);

        // the capacitance follows the gates, so it multiplies a slope node of its own: ddt on a
        // product would again be an implicit equation, which stalls once the pad has settled
        I(slope) <+ V(slope) - 1n * ddt(V(pad, vss));
        I(pad, vss) <+ cap * V(slope) / 1n;
    end
endmodule

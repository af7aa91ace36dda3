// ARTLE behavioural model

`include "constants.vams"
`include "disciplines.vams"

module artle(vdd, vss, vin, vout, ibias, coarse0, coarse1, coarse2, coarse3, coarse4, coarse5,
             fine0, fine1, fine2, fine3, fine4, csel);
    inout vdd, vss, vin, vout, ibias;
    inout coarse0, coarse1, coarse2, coarse3, coarse4, coarse5, fine0, fine1, fine2, fine3, fine4, csel;
    electrical vdd, vss, vin, vout, ibias;
    electrical coarse0, coarse1, coarse2, coarse3, coarse4, coarse5, fine0, fine1, fine2, fine3, fine4, csel;

    // Internal nodes: pair output, the mirror poles, and the input noise
    electrical pair, nmirror, pmirror, keep, sink, noise;

    // Coarse DAC, vkeep and vdump below vdd against the code
    parameter real keep_drop = 0.969;
    parameter real keep_step = 2.869e-3;
    parameter real dump_drop = 1.314;
    parameter real dump_step = 2.869e-3;

    // Fine DAC, vt2 below vt1 as the string's design offsets times a scale
    parameter real vt1 = 0.7476;
    parameter real fine_scale = 1.0 from (0:inf);

    // Share against Vgc, with its squeeze at high share
    parameter real gm0 = 5.2e-5 from (0:inf);
    parameter real share_v0 = -0.05;
    parameter real share_slope = 1.2 from (0:inf);
    parameter real share_squeeze = 1.5 from [0:inf);
    parameter real share_knee = 6.7e-3 from (0:inf);
    parameter real share_power = 0.52 from (0:inf);

    // Incremental copy factor against vt1 - vt2, with its squeeze at high share
    parameter real copy1 = 0.93;
    parameter real copy2 = 22.4;
    parameter real copy3 = 29.9;
    parameter real copy_squeeze = 0.26 from [0:inf);
    parameter real copy_knee = 2.7e-3 from (0:inf);
    parameter real copy_power = 0.56 from (0:inf);
    parameter real copy_exponent = 1.19 from (0:inf);

    // Transconductance roll-off: fixed, mirror-current and kept-current poles (Hz)
    parameter real pole_nmos = 5.1e5 from (0:inf);
    parameter real pole_pmos = 5.1e5 from (0:inf);
    parameter real pole_keep = 4.3e6 from (0:inf);
    parameter real pole_sink = 1.2e6 from (0:inf);

    // Degenerated pair, output and offset
    parameter real pair_v = 0.12 from (0:inf);
    parameter real degeneration_v = 0.17 from [0:inf);
    parameter real gout_top = 5.6e-10 from [0:inf);
    parameter real gout_power = 1.0;
    parameter real cout = 36e-15 from [0:inf);
    parameter real vos = 0.0;
    parameter real ileak = 0.0;
    parameter real vref_out = 0.4;

    // Common-mode terms of ln G, and the sink's knee against the kept current
    parameter real common_slope = 0.0;
    parameter real common_curve = 0.0;
    parameter real sink_knee = -1.0;
    parameter real sink_knee_top = 0.0;
    parameter real sink_width = 0.025 from (0:inf);

    // Load bank and wiring on vout
    parameter real cbank5 = 5.0e-12 from (0:inf);
    parameter real cbank50 = 50.0e-12 from (0:inf);
    parameter real cwire = 16e-15 from [0:inf);

    // Supply, reference pin and input noise
    parameter real isupply = 1.9e-6 from [0:inf);
    parameter real isupply_ratio = 0.42e-6 from [0:inf);
    parameter real iref = 50e-9 from (0:inf);
    parameter real vsg_ref = 1.12 from (0:inf);
    parameter real vsg_slope = 0.07 from (0:inf);
    parameter real noise_white = 8.3e-12 from [0:inf);
    parameter real noise_flicker = 4.5e-11 from [0:inf);

    integer coarse, fine, select;
    real half, ut, vkeep, vdump, vgc, vgc_top, below, s, s_top, log_a, log_a_top, log_g, log_top, g, ratio, kept;
    real vd, level, swing, sink_on, current, gout, cload;

    // String design offsets below vt1 (V), code 31 at vt1
    analog function real fine_offset;
        input code;
        integer code;
        begin
            case (code)
                0: fine_offset = 0.1749;
                1: fine_offset = 0.1720;
                2: fine_offset = 0.1691;
                3: fine_offset = 0.1660;
                4: fine_offset = 0.1630;
                5: fine_offset = 0.1599;
                6: fine_offset = 0.1567;
                7: fine_offset = 0.1534;
                8: fine_offset = 0.1501;
                9: fine_offset = 0.1465;
                10: fine_offset = 0.1429;
                11: fine_offset = 0.1393;
                12: fine_offset = 0.1354;
                13: fine_offset = 0.1316;
                14: fine_offset = 0.1276;
                15: fine_offset = 0.1236;
                16: fine_offset = 0.1194;
                17: fine_offset = 0.1149;
                18: fine_offset = 0.1103;
                19: fine_offset = 0.1056;
                20: fine_offset = 0.1009;
                21: fine_offset = 0.0955;
                22: fine_offset = 0.0901;
                23: fine_offset = 0.0843;
                24: fine_offset = 0.0784;
                25: fine_offset = 0.0718;
                26: fine_offset = 0.0645;
                27: fine_offset = 0.0567;
                28: fine_offset = 0.0479;
                29: fine_offset = 0.0370;
                30: fine_offset = 0.0224;
                default: fine_offset = 0.0;
            endcase
        end
    endfunction

    // Share with its squeeze, ln of the share term of G
    analog function real log_share;
        input vgc, ut, share_v0, share_slope, share_squeeze, share_knee, share_power;
        real vgc, ut, share_v0, share_slope, share_squeeze, share_knee, share_power, s;
        begin
            s = 1.0 / (1.0 + exp((2.0 * vgc - share_v0) / (share_slope * ut)));
            log_share = ln(s) - share_squeeze * ln(1.0 + pow(s / share_knee, share_power));
        end
    endfunction

    analog begin
        // Codes from the pin levels
        half = 0.5 * V(vdd, vss);
        coarse = (V(coarse0, vss) > half) + 2 * (V(coarse1, vss) > half) + 4 * (V(coarse2, vss) > half)
                 + 8 * (V(coarse3, vss) > half) + 16 * (V(coarse4, vss) > half) + 32 * (V(coarse5, vss) > half);
        fine = (V(fine0, vss) > half) + 2 * (V(fine1, vss) > half) + 4 * (V(fine2, vss) > half)
               + 8 * (V(fine3, vss) > half) + 16 * (V(fine4, vss) > half);
        select = V(csel, vss) > half;

        // DAC outputs
        ut = $vt;
        vkeep = V(vdd, vss) - keep_drop - keep_step * coarse;
        vdump = V(vdd, vss) - dump_drop + dump_step * coarse;
        vgc = 0.5 * (vkeep - vdump);
        vgc_top = 0.5 * (dump_drop - keep_drop - (keep_step + dump_step) * 63);
        below = fine_scale * fine_offset(fine);

        // Transconductance: share, copy and their squeeze
        s = 1.0 / (1.0 + exp((2.0 * vgc - share_v0) / (share_slope * ut)));
        log_a = -(copy1 * below + copy2 * below * below + copy3 * below * below * below);
        log_a = log_a + copy_squeeze * pow(s / copy_knee, copy_power) / (1.0 + pow(s / copy_knee, copy_power))
                * pow(max(-log_a, 0.0), copy_exponent);
        log_g = ln(gm0) + log_share(vgc, ut, share_v0, share_slope, share_squeeze, share_knee, share_power) + log_a;
        log_top = ln(gm0) + log_share(vgc_top, ut, share_v0, share_slope, share_squeeze, share_knee, share_power);
        g = exp(log_g);

        // Mirror current ratio and kept current against the top code
        ratio = exp(0.5 * log_a);
        kept = exp(log_g - log_top) / ratio;

        // Degenerated pair, solved on its own node: pair = tanh((vd - degeneration_v pair) / pair_v)
        vd = V(vin, vss) - V(vout, vss) + V(noise) - vos;
        I(pair) <+ V(pair) - tanh((vd - degeneration_v * V(pair)) / pair_v);

        // Mirror poles, each a first-order lag on its own node
        I(nmirror) <+ V(nmirror) - V(pair);
        I(nmirror) <+ ddt(V(nmirror)) / (`M_TWO_PI * pole_nmos);
        I(pmirror) <+ V(pmirror) - V(nmirror);
        I(pmirror) <+ ddt(V(pmirror)) / (`M_TWO_PI * pole_pmos * ratio);
        I(keep) <+ V(keep) - V(pmirror);
        I(keep) <+ ddt(V(keep)) / (`M_TWO_PI * pole_keep * kept);
        I(sink) <+ V(sink) - V(keep);
        I(sink) <+ ddt(V(sink)) / (`M_TWO_PI * pole_sink * kept);

        // Common mode and the sink's headroom: the sink takes its share of the kept current only above its knee
        level = 0.5 * (V(vin, vss) + V(vout, vss)) - vref_out;
        swing = exp(common_slope * level + common_curve * level * level);
        sink_on = 1.0 / (1.0 + limexp((sink_knee + sink_knee_top * kept - V(vout, vss)) / sink_width));

        // Output: the left path's half sourced, the right path's half sunk through the sink mirror
        current = g * swing * (pair_v + degeneration_v) * 0.5 * ((1.0 + V(keep)) - (1.0 - V(sink)) * sink_on) + ileak;
        gout = gout_top * pow(kept, gout_power);
        cload = (select ? cbank50 : cbank5) + cout + cwire;
        I(vout, vss) <+ -current + gout * (V(vout, vss) - vref_out) + ddt(cload * V(vout, vss));

        // Supply and the reference diode at ibias
        I(vdd, vss) <+ isupply + isupply_ratio * ratio;
        I(vdd, ibias) <+ iref * limexp((V(vdd, ibias) - vsg_ref) / vsg_slope);

        // Input-referred noise, a voltage on a 1 ohm node added to vin
        I(noise) <+ V(noise);
        I(noise) <+ white_noise(noise_white, "white") + flicker_noise(noise_flicker, 1.0, "flicker");
    end
endmodule

`timescale 1ns / 1ps

module mx_channel_model #(
    parameter PARAMS = ""
) (
    input  real  IIN,
    input  logic RSTB,
    input  logic RNG,
    input  logic SEL,
    input  logic CLAMP,
    output real  OUT
);
    // time step, ns: every pole of the channel is 1 us or slower except the CDS pole, which is
    // updated exactly for its step
    localparam real STEP = 2.0;
    localparam real DT = STEP * 1e-9;

    // parameters of this corner, [0] high range, [1] low range
    real c_int[2], i_leak[2], int_reset[2], int_step[2], int_min[2];
    real cc[2], n_vt[2], i_fs[2], g_fs[2], g_dark[2];
    real out_zero[2], gain1[2], gain2[2], out_min[2], out_max[2], tau_cds[2], hold_rate[2];

    // one "name value" a line; blank lines and lines starting with # are notes
    function automatic real take(input string name);
        int fd, n;
        string line, key;
        real value, found;
        bit seen;
        fd = $fopen(PARAMS, "r");
        if (fd == 0) $fatal(1, "mx_channel_model: no parameter file '%s'", PARAMS);
        seen = 0;
        while ($fgets(line, fd)) begin
            key = "";
            n = $sscanf(line, "%s", key);
            if (n != 1 || key.len() == 0 || key[0] == "#") continue;
            n = $sscanf(line, "%s %f", key, value);
            if (n != 2) $fatal(1, "mx_channel_model: unreadable line in '%s': %s", PARAMS, line);
            if (key == name) begin
                if (seen) $fatal(1, "mx_channel_model: '%s' gives %s twice", PARAMS, name);
                found = value;
                seen = 1;
            end
        end
        $fclose(fd);
        if (!seen) $fatal(1, "mx_channel_model: '%s' has no %s", PARAMS, name);
        return found;
    endfunction

    initial begin : load
        string range_name;
        if (PARAMS == "") $fatal(1, "mx_channel_model: PARAMS names no parameter file");
        foreach (c_int[r]) begin
            range_name = r ? "low" : "high";
            c_int[r]     = take({"c_int_", range_name});
            i_leak[r]    = take({"i_leak_", range_name});
            int_reset[r] = take({"int_reset_", range_name});
            int_step[r]  = take({"int_step_", range_name});
            int_min[r]   = take({"int_min_", range_name});
            cc[r]        = take({"cc_", range_name});
            n_vt[r]      = take({"n_vt_", range_name});
            i_fs[r]      = take({"i_fs_", range_name});
            g_fs[r]      = take({"g_fs_", range_name});
            g_dark[r]    = take({"g_dark_", range_name});
            out_zero[r]  = take({"out_zero_", range_name});
            gain1[r]     = take({"gain1_", range_name});
            gain2[r]     = take({"gain2_", range_name});
            out_min[r]   = take({"out_min_", range_name});
            out_max[r]   = take({"out_max_", range_name});
            tau_cds[r]   = take({"tau_cds_", range_name});
            hold_rate[r] = take({"hold_rate_", range_name});
        end
    end

    // state: gate G of M9, the integrator node INT, the CDS sample and output
    real g, v_int, v_sig, drift, target, i_m9;
    bit  started = 0;
    logic rstb_last;
    int  r;

    // M9 in weak inversion about its full-scale point
    function automatic real m9_current(input real gate, input int k);
        return i_fs[k] * $exp((gate - g_fs[k]) / n_vt[k]);
    endfunction

    // the operating point at the first step: G at its level for the input, INT in reset
    always #(STEP) begin
        r = (RNG === 1'b1) ? 1 : 0;
        if (!started) begin
            g = (IIN > m9_current(g_dark[r], r)) ? g_fs[r] + n_vt[r] * $ln(IIN / i_fs[r]) : g_dark[r];
            v_int = int_reset[r];
            v_sig = v_int;
            drift = 0.0;
            OUT = out_zero[r];
            rstb_last = RSTB;
            started = 1;
        end

        // regulation loop: M9 carries what the G-E charge Cc dG/dt does not
        i_m9 = m9_current(g, r);
        g = g + (IIN - i_m9) * DT / cc[r];
        if (g < g_dark[r]) g = g_dark[r];

        // integrator: reset to its level, a step at the release, then INT falls by the charge
        // through M9
        if (RSTB !== 1'b1)
            v_int = int_reset[r];
        else begin
            if (rstb_last !== 1'b1) v_int = v_int + int_step[r];
            v_int = v_int - (i_m9 + i_leak[r]) * DT / c_int[r];
        end
        rstb_last = RSTB;
        if (v_int < int_min[r]) v_int = int_min[r];

        // follower and CDS: clamped to its zero level, then the rise of INT since the release
        if (SEL === 1'b1) begin
            if (CLAMP === 1'b1) begin
                v_sig = v_int;
                drift = 0.0;
                target = out_zero[r];
            end else begin
                if (RSTB !== 1'b1) drift = drift + hold_rate[r] * DT;
                target = out_zero[r] + gain1[r] * (v_int - v_sig) + gain2[r] * (v_int - v_sig) ** 2 + drift;
            end
            if (target > out_max[r]) target = out_max[r];
            if (target < out_min[r]) target = out_min[r];
            OUT = target + (OUT - target) * $exp(-DT / tau_cds[r]);
        end
    end
endmodule

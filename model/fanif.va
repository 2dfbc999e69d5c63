// ----------------------------------------------------------------------------
// fanif.va : behavioural model of the fanif IF selector
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module fanif(vdd, vddl, vss, inlb_p, inlb_n, inhb_p, inhb_n, sel_lb, test_en, test_in, gain_hi, ibias, out);
    inout vdd, vddl, vss, inlb_p, inlb_n, inhb_p, inhb_n, sel_lb, test_en, test_in, gain_hi, ibias, out;
    electrical vdd, vddl, vss, inlb_p, inlb_n, inhb_p, inhb_n, sel_lb, test_en, test_in, gain_hi, ibias, out;

    // band and latch states, unit noise, band inputs, high-pass lows, two poles
    electrical band, latch;
    electrical noise_lb, noise_hb, drive_lb, drive_hb, low_lb, low_hb, pole1_lb, pole1_hb, pole2_lb, pole2_hb;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    // Gains are midband, from the open-circuit differential source to out.
    parameter real gain_lb      = 5.0      from (0:inf);
    parameter real gain_hb      = 5.0      from (0:inf);
    parameter real gain20_lb    = 10.0     from (0:inf);
    parameter real gain20_hb    = 10.0     from (0:inf);
    parameter real fhp_lb       = 2.0e6    from (0:inf);
    parameter real fhp_hb       = 2.0e6    from (0:inf);
    parameter real fp1_lb       = 400e6    from (0:inf);
    parameter real fp2_lb       = 1.5e9    from (0:inf);
    parameter real fp1_hb       = 400e6    from (0:inf);
    parameter real fp2_hb       = 1.5e9    from (0:inf);
    parameter real fp1_20_lb    = 250e6    from (0:inf);
    parameter real fp2_20_lb    = 700e6    from (0:inf);
    parameter real fp1_20_hb    = 250e6    from (0:inf);
    parameter real fp2_20_hb    = 700e6    from (0:inf);
    parameter real vlim         = 1.0      from (0:inf);
    parameter real vn           = 3.3e-9   from [0:inf);
    parameter real vn20         = 3.0e-9   from [0:inf);
    parameter real vout_dc      = 3.0;
    parameter real rej          = 1.0e-3   from [0:inf);
    parameter real kinj_lb      = 0.0102   from [0:inf);
    parameter real kinj_hb      = 0.0102   from [0:inf);
    parameter real kinj20_lb    = 0.0102   from [0:inf);
    parameter real kinj20_hb    = 0.0102   from [0:inf);
    parameter real iso_lb       = 1.1e-3   from [0:inf);
    parameter real iso_hb       = 1.1e-3   from [0:inf);
    parameter real leak_inj     = 1.0e-5;
    parameter real tau_sw       = 60e-9    from (0:inf);
    parameter real switch_tail  = 0.3      from [0:1];
    parameter real logic_width  = 0.05     from (0:inf);
    parameter real latch_tau    = 1.0e-9   from (0:inf);
    parameter real latch_leak   = 1.0e-9   from (0:inf);
    parameter real pin_res      = 1.0e6    from (0:inf);
    parameter real bias_res     = 50e3     from (0:inf);

    real threshold, select, enable, high, lb, hb, enable_lb, enable_hb, test, signal;
    real gain_sel_lb, gain_sel_hb, kinj_sel_lb, kinj_sel_hb, vn_sel;
    real scale1_lb, scale2_lb, scale1_hb, scale2_hb;

    analog begin
        // --------------------------------------------------------------------
        // Pins
        // --------------------------------------------------------------------
        // The IF pins are high-impedance, so the open-circuit source voltage
        // reaches them and the high-pass corner (the off-chip 0.5 nF with its
        // 100 ohm leg and the pair's 1/gm) is in the equations below only.
        I(inlb_p, vss)  <+ V(inlb_p, vss) / pin_res;
        I(inlb_n, vss)  <+ V(inlb_n, vss) / pin_res;
        I(inhb_p, vss)  <+ V(inhb_p, vss) / pin_res;
        I(inhb_n, vss)  <+ V(inhb_n, vss) / pin_res;
        I(sel_lb, vss)  <+ V(sel_lb, vss) / pin_res;
        I(test_en, vss) <+ V(test_en, vss) / pin_res;
        I(test_in, vss) <+ V(test_in, vss) / pin_res;
        I(gain_hi, vss) <+ V(gain_hi, vss) / pin_res;
        I(ibias, vss)   <+ V(ibias, vss) / bias_res;

        // --------------------------------------------------------------------
        // Controls
        // --------------------------------------------------------------------
        threshold = V(vddl, vss) / 2;
        select = 0.5 * (1 + tanh((V(sel_lb, vss) - threshold) / logic_width));
        enable = 0.5 * (1 + tanh((V(test_en, vss) - threshold) / logic_width));
        high = 0.5 * (1 + tanh((V(gain_hi, vss) - threshold) / logic_width));

        // Gain setting
        gain_sel_lb = gain_lb + (gain20_lb - gain_lb) * high;
        gain_sel_hb = gain_hb + (gain20_hb - gain_hb) * high;
        kinj_sel_lb = kinj_lb + (kinj20_lb - kinj_lb) * high;
        kinj_sel_hb = kinj_hb + (kinj20_hb - kinj_hb) * high;
        vn_sel = vn + (vn20 - vn) * high;

        // Pole frequencies over their 14 dB values
        scale1_lb = 1 + (fp1_20_lb / fp1_lb - 1) * high;
        scale2_lb = 1 + (fp2_20_lb / fp2_lb - 1) * high;
        scale1_hb = 1 + (fp1_20_hb / fp1_hb - 1) * high;
        scale2_hb = 1 + (fp2_20_hb / fp2_hb - 1) * high;

        // Band state, first order behind the tanh of sel_lb. It is kept linear
        // in its own error, because a tanh rate limit on that error loses its
        // slope far from the target and stopped the operating point with a
        // singular matrix.
        I(band) <+ tau_sw * ddt(V(band)) + V(band) - select;

        // Injector latch of fanif_ctrl, following sel_lb while test_en is low
        // and holding while it is high. The small leak keeps the node defined
        // in an operating point with test_en high, where the latch takes
        // sel_lb. It moves a held latch by at most 0.2% in 2 ms.
        I(latch) <+ latch_tau * ddt(V(latch)) - (1 - enable + latch_leak) * (select - V(latch));

        // A band leaves at once. An arriving band takes most of its gain at
        // once and the switch_tail share with the band state.
        lb = select * (1 - switch_tail + switch_tail * V(band));
        hb = (1 - select) * (1 - switch_tail * V(band));
        enable_lb = enable * V(latch);
        enable_hb = enable * (1 - V(latch));

        // --------------------------------------------------------------------
        // Band inputs
        // --------------------------------------------------------------------
        // The injector drives the n leg, so test_in enters each band's
        // equivalent differential source with a negative sign. A deselected
        // band passes its input by rej and its injector by iso_*, both
        // referred to its own gain.
        //
        // Each band's noise is a unit white source on its own node, scaled
        // in the band input. With the noise power written as a function of
        // the controls, OpenVAF lost the low band's noise source and the high
        // band's first pole once gain_hi was added.
        test = V(test_in, vss);
        I(noise_lb) <+ V(noise_lb) + white_noise(1.0, "input_lb");
        I(noise_hb) <+ V(noise_hb) + white_noise(1.0, "input_hb");
        I(drive_lb) <+ V(drive_lb) - gain_sel_lb * ((lb + hb * rej) * V(inlb_p, inlb_n) + lb * vn_sel * V(noise_lb)
                                   - (lb + hb * iso_lb) * enable_lb * kinj_sel_lb * test);
        I(drive_hb) <+ V(drive_hb) - gain_sel_hb * ((hb + lb * rej) * V(inhb_p, inhb_n) + hb * vn_sel * V(noise_hb)
                                   - (hb + lb * iso_hb) * enable_hb * kinj_sel_hb * test);

        // --------------------------------------------------------------------
        // High-pass corner and two poles
        // --------------------------------------------------------------------
        // Each pole keeps its 14 dB charge term and scales its conductance
        // to the selected setting's frequency. A time constant that moved
        // with gain_hi inside ddt would move charge on a gain change.
        I(low_lb)   <+ ddt(V(low_lb)) / (`M_TWO_PI * fhp_lb) + V(low_lb) - V(drive_lb);
        I(pole1_lb) <+ ddt(V(pole1_lb)) / (`M_TWO_PI * fp1_lb) + scale1_lb * (V(pole1_lb) - (V(drive_lb) - V(low_lb)));
        I(pole2_lb) <+ ddt(V(pole2_lb)) / (`M_TWO_PI * fp2_lb) + scale2_lb * (V(pole2_lb) - V(pole1_lb));
        I(low_hb)   <+ ddt(V(low_hb)) / (`M_TWO_PI * fhp_hb) + V(low_hb) - V(drive_hb);
        I(pole1_hb) <+ ddt(V(pole1_hb)) / (`M_TWO_PI * fp1_hb) + scale1_hb * (V(pole1_hb) - (V(drive_hb) - V(low_hb)));
        I(pole2_hb) <+ ddt(V(pole2_hb)) / (`M_TWO_PI * fp2_hb) + scale2_hb * (V(pole2_hb) - V(pole1_hb));

        // --------------------------------------------------------------------
        // Output: compression, DC level and open-injector leak
        // --------------------------------------------------------------------
        // The leak is fitted with test_en low. With test_en high the open
        // injector's share is already in the fitted iso_* terms.
        signal = V(pole2_lb) + V(pole2_hb);
        V(out, vss) <+ vout_dc + vlim * tanh(signal / vlim) + (1 - enable) * leak_inj * test;
    end
endmodule

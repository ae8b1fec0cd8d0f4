// Real-number model of one element: front end, I/Q imbalance and the charge-sharing vector modulator.

`timescale 1ns / 1ps

module element_model #(
    // units of each path, named by slice pair (I or Q slices) and path (I or Q timing): half-LSB unit,
    // the 2, 4 and 8 unit groups, and the fixed capacitor
    parameter real II_HALF = 1.0, II_TWO = 2.0, II_FOUR = 4.0, II_EIGHT = 8.0, II_FIXED = 12.0,
    parameter real IQ_HALF = 1.0, IQ_TWO = 2.0, IQ_FOUR = 4.0, IQ_EIGHT = 8.0, IQ_FIXED = 12.0,
    parameter real QI_HALF = 1.0, QI_TWO = 2.0, QI_FOUR = 4.0, QI_EIGHT = 8.0, QI_FIXED = 12.0,
    parameter real QQ_HALF = 1.0, QQ_TWO = 2.0, QQ_FOUR = 4.0, QQ_EIGHT = 8.0, QQ_FIXED = 12.0,
    // output of an unselected group, in z per volt of its path's input
    parameter real II_FEED_TWO = 0.0, II_FEED_FOUR = 0.0, II_FEED_EIGHT = 0.0,
    parameter real IQ_FEED_TWO = 0.0, IQ_FEED_FOUR = 0.0, IQ_FEED_EIGHT = 0.0,
    parameter real QI_FEED_TWO = 0.0, QI_FEED_FOUR = 0.0, QI_FEED_EIGHT = 0.0,
    parameter real QQ_FEED_TWO = 0.0, QQ_FEED_FOUR = 0.0, QQ_FEED_EIGHT = 0.0,
    parameter real CZ_I = 0.0,      // output capacitance of an I slice, same units
    parameter real CZ_Q = 0.0,
    parameter real IMAGE_RE = 0.0,  // imbalance b ahead of the banks
    parameter real IMAGE_IM = 0.0,
    parameter real GAIN = 1.0,      // baseband over RF amplitude at small signal
    parameter real C2_RE = 0.0,     // compression, per volt squared and to the fourth
    parameter real C2_IM = 0.0,
    parameter real C4_RE = 0.0,
    parameter real C4_IM = 0.0
) (
    input  logic [2:0] wa,
    input  logic [2:0] wb,
    input  logic       sa,
    input  logic       sb,
    input  real        rf_amplitude,  // V peak, across a matched 50 ohm load
    input  real        rf_phase,      // degrees
    output real        out_i,         // z_ip - z_in
    output real        out_q          // z_qp - z_qn
);

    localparam real PI = 3.141592653589793;

    // BANK
    function automatic real bank(input real half, two, four, eight, input logic [2:0] setting);
        return half + two * setting[0] + four * setting[1] + eight * setting[2];
    endfunction

    // UNSELECTED GROUPS
    // Every group samples its input in every cycle, so the top plates of the groups left out of the share
    // still swing with the input, and their coupling to the sharing network and to z adds a direct term.
    function automatic real unselected(input real two, four, eight, input logic [2:0] setting);
        return two * !setting[0] + four * !setting[1] + eight * !setting[2];
    endfunction

    // SLICE
    // The I path shares into z in W2 and the Q path in W0, each with its fixed capacitor reset to vcm, and
    // z keeps its charge in between. In steady state z holds z_i over W2 and W3 and z_q over W0 and W1:
    //   z_i = s_i v_i + h_i z_q,  z_q = s_q v_q + h_q z_i,  s = C_bank / C_total,  h = C_Z / C_total
    // and the output is their mean. C_Z = 0 leaves the bare ratio C_bank / (C_bank + C_fixed).
    function automatic real slice(input real bank_i, fixed_i, feed_i, bank_q, fixed_q, feed_q, cz, v_i, v_q);
        real total_i, total_q, share_i, share_q, hold_i, hold_q, z_i, z_q;
        total_i = bank_i + fixed_i + cz;
        total_q = bank_q + fixed_q + cz;
        share_i = bank_i / total_i;
        share_q = bank_q / total_q;
        hold_i  = cz / total_i;
        hold_q  = cz / total_q;
        z_i = (share_i * v_i + hold_i * share_q * v_q) / (1.0 - hold_i * hold_q);
        z_q = (share_q * v_q + hold_q * share_i * v_i) / (1.0 - hold_i * hold_q);
        return 0.5 * (z_i + z_q) + feed_i * v_i + feed_q * v_q;
    endfunction

    // FRONT END AND IMBALANCE
    // baseband phasor u = G(A) A exp(j theta), then v = u + b conj(u), with v = bb0 - bb180 + j (bb270 - bb90)
    real power, gain_re, gain_im, u_re, u_im, v_re, v_im;
    real bb0, bb90, bb180, bb270;

    always @* begin
        power   = rf_amplitude * rf_amplitude;
        gain_re = GAIN * (1.0 + C2_RE * power + C4_RE * power * power);
        gain_im = GAIN * (C2_IM * power + C4_IM * power * power);
        u_re = rf_amplitude * (gain_re * $cos(rf_phase * PI / 180.0) - gain_im * $sin(rf_phase * PI / 180.0));
        u_im = rf_amplitude * (gain_re * $sin(rf_phase * PI / 180.0) + gain_im * $cos(rf_phase * PI / 180.0));
        v_re = u_re + IMAGE_RE * u_re + IMAGE_IM * u_im;
        v_im = u_im + IMAGE_IM * u_re - IMAGE_RE * u_im;
        bb0   =  0.5 * v_re;
        bb180 = -0.5 * v_re;
        bb270 =  0.5 * v_im;
        bb90  = -0.5 * v_im;
    end

    // SLICES
    // I slices weigh their I path by wa and their Q path by wb, Q slices the other way round. sa picks
    // bb0 for the I path of the I slices and bb270 for the Q path of the Q slices, sb picks bb90 and bb0.
    // The minus slices take the other node of every pair.
    real ii, iq, qi, qq, ii_feed, iq_feed, qi_feed, qq_feed;

    always @* begin
        ii = bank(II_HALF, II_TWO, II_FOUR, II_EIGHT, wa);
        iq = bank(IQ_HALF, IQ_TWO, IQ_FOUR, IQ_EIGHT, wb);
        qi = bank(QI_HALF, QI_TWO, QI_FOUR, QI_EIGHT, wb);
        qq = bank(QQ_HALF, QQ_TWO, QQ_FOUR, QQ_EIGHT, wa);
        ii_feed = unselected(II_FEED_TWO, II_FEED_FOUR, II_FEED_EIGHT, wa);
        iq_feed = unselected(IQ_FEED_TWO, IQ_FEED_FOUR, IQ_FEED_EIGHT, wb);
        qi_feed = unselected(QI_FEED_TWO, QI_FEED_FOUR, QI_FEED_EIGHT, wb);
        qq_feed = unselected(QQ_FEED_TWO, QQ_FEED_FOUR, QQ_FEED_EIGHT, wa);
        out_i = slice(ii, II_FIXED, ii_feed, iq, IQ_FIXED, iq_feed, CZ_I, sa ? bb0 : bb180, sb ? bb90 : bb270)
              - slice(ii, II_FIXED, ii_feed, iq, IQ_FIXED, iq_feed, CZ_I, sa ? bb180 : bb0, sb ? bb270 : bb90);
        out_q = slice(qi, QI_FIXED, qi_feed, qq, QQ_FIXED, qq_feed, CZ_Q, sb ? bb0 : bb180, sa ? bb270 : bb90)
              - slice(qi, QI_FIXED, qi_feed, qq, QQ_FIXED, qq_feed, CZ_Q, sb ? bb180 : bb0, sa ? bb90 : bb270);
    end

endmodule

`include "constants.vams"
`include "disciplines.vams"

// gate is the buffer's output and pgate the pass device's gate. A bench joins them, through a
// probe source where it opens the loop.
module blevreg(vin, vout, vss, gate, pgate);
    inout vin, vout, vss, gate, pgate;
    electrical vin, vout, vss, gate, pgate;
    electrical ea, x, ds, dm, fol;

    // PASS DEVICE, EKV fit of the DC sweep at its own corner
    parameter real is_pass = 1e-3 from (0:inf);      // specific current, A
    parameter real n_pass = 1.4 from (1:3);
    parameter real vt0_pass = 1.0;                   // VSG at the EKV threshold, V
    parameter real lambda_pass = 0.02 from [0:1);    // 1/V
    parameter real sense_ratio = 0.005 from (0:1);   // isense over the pass current
    parameter real cgs_pass = 2.0e-12 from [0:inf);  // gate to vin
    parameter real cgd_pass = 0.5e-12 from [0:inf);  // gate to vout

    // OUTPUT
    parameter real cload = 1e-9 from (0:inf);
    parameter real beta = 0.6667 from (0:1);
    parameter real vref = 1.2;
    parameter real rdiv = 90e3 from (0:inf);         // the divider, the minimum load

    // ERROR AMPLIFIER, two pairs with cross-fed tails
    parameter real tail_fix = 0.05e-6 from (0:inf);  // each tail at no sense current, A
    parameter real tail_share = 0.04 from [0:1);     // each tail per ampere of sense current
    parameter real tail_max = 1 from (0:inf);        // where the boosted tail runs out of headroom
    parameter real k_boost = 0.9 from [0:1);
    parameter real dead_zone = 0.3 from [0:1);       // detector copies run this much above their branch
    parameter real n_pair = 1.5 from (1:3);
    parameter real vos = 0;                          // input offset, fb side, V
    parameter real cea = 0.85e-12 from (0:inf);      // ea to vss
    parameter real cea_vin = 0.4e-12 from [0:inf);   // ea to vin
    parameter real gea = 1e-9 from [0:inf);          // output conductance of ea, to vin

    // CURRENT BUFFER
    parameter real cc = 1.6e-12 from (0:inf);
    parameter real cx = 0.2e-12 from [0:inf);
    parameter real cb_fix = 0.6e-6 from (0:inf);     // standing current at no sense current
    parameter real cb_share = 0.5 from [0:inf);
    parameter real is_cas = 20e-6 from (0:inf);
    parameter real n_cas = 1.4 from (1:3);
    parameter real von_cas = 1.0;                    // gate drive of the common-gate device at vx = 0

    // FOLLOWER
    parameter real is_fol = 0.2e-3 from (0:inf);
    parameter real n_fol = 1.4 from (1:3);
    parameter real vt0_fol = 1.0;
    parameter real cfol = 0.3e-12 from [0:inf);      // follower gate to source, ea to gate
    parameter real i_floor = 5e-6 from [0:inf);
    parameter real fol_gain = 7 from [0:inf);        // boost copy of one tail
    parameter real fol_fix = 8e-6 from [0:inf);      // boost copy at no sense current
    parameter real fol_share = 7 from [0:inf);       // boost copy per ampere of sense current
    parameter real tau_fol = 200e-9 from (0:inf);

    // DIP DETECTOR
    parameter real cd = 4e-12 from [0:inf);
    parameter real cds = 0.1e-12 from [0:inf);
    parameter real i_det = 0.16e-6 from (0:inf);     // rest current
    parameter real is_det = 2e-6 from (0:inf);
    parameter real n_det = 1.4 from (1:3);
    parameter real det_gain = 10 from [0:inf);
    parameter real cm_det = 30e-15 from (0:inf);     // turn-around mirror node
    parameter real gmin = 1e-12 from [0:inf);        // on every inner node, for the operating point
    parameter real g_rail = 1e-3 from [0:inf);       // beyond a rail

    real ut, vsg, vsd, i_pass, i_sense, base, steer, excess, adapted, tail;
    real i_ota, i_cb, i_cas, i_fol, i_bias, i_cg, i_sink, i_mirror, v_rest;

    // EKV interpolation, ln(1 + exp(v/2))^2 with v in thermal voltages
    analog function real ekv;
        input v;
        real v;
        real h;
        begin
            h = v / 2;
            if (h > 40)
                ekv = h * h;
            else if (h < -40)
                ekv = exp(2 * h);
            else
                ekv = pow(ln(1 + exp(h)), 2);
        end
    endfunction

    // gate drive that carries a current i in a device of specific current is
    analog function real drive;
        input i, is;
        real i, is;
        begin
            drive = 2 * ln(exp(sqrt(i / is)) - 1);
        end
    endfunction

    analog function real softmax0;
        input v, w;
        real v, w;
        begin
            if (v / w > 40)
                softmax0 = v;
            else
                softmax0 = w * ln(1 + exp(v / w));
        end
    endfunction

    analog begin
        ut = $vt($temperature);

        // PASS DEVICE AND SENSE COPY
        vsg = V(vin, pgate);
        vsd = V(vin, vout);
        i_pass = is_pass * (ekv((vsg - vt0_pass) / (n_pass * ut))
                 - ekv(((vsg - vt0_pass) / n_pass - vsd) / ut)) * (1 + lambda_pass * abs(vsd));
        i_sense = sense_ratio * i_pass;
        I(vin, vout) <+ i_pass;
        I(pgate, vin) <+ ddt(cgs_pass * V(pgate, vin));
        I(pgate, vout) <+ ddt(cgd_pass * V(pgate, vout));

        // OUTPUT
        I(vout, vss) <+ ddt(cload * V(vout, vss));
        I(vout, vss) <+ V(vout, vss) / rdiv;

        // ADAPTIVE TAILS
        // Each pair's branch difference above the dead zone is fed back with gain K into the
        // other tail, so the tail is bounded at the base current over (1 - K).
        base = tail_fix + tail_share * i_sense;
        steer = tanh((beta * V(vout, vss) + vos - vref) / (2 * n_pair * ut));
        excess = softmax0(((2 + dead_zone) * abs(steer) - dead_zone) / 2, 0.01);
        adapted = base / (1 - k_boost * min(excess, 1));
        tail = adapted / pow(1 + pow(adapted / tail_max, 4), 0.25);
        i_ota = 2 * tail * steer;

        // EA, pull-up share into ea, pull-down through the common-gate node
        i_cb = cb_fix + cb_share * i_sense;
        I(vin, ea) <+ i_cb;
        I(vin, ea) <+ i_ota;
        I(ea, vin) <+ gea * V(ea, vin);
        I(ea, vss) <+ ddt(cea * V(ea, vss));
        I(ea, vin) <+ ddt(cea_vin * V(ea, vin));

        // CURRENT BUFFER, Cc from vout into the common-gate source
        i_cas = is_cas * ekv((von_cas - V(x, vss)) / (n_cas * ut));
        I(ea, x) <+ i_cas;
        I(x, vss) <+ i_cb;
        I(x, vout) <+ ddt(cc * V(x, vout));
        I(x, vss) <+ ddt(cx * V(x, vss));

        // FOLLOWER, its bias boost lags the tail and the sense reference
        // fol carries the lagged boost at 1 V for 100 uA
        I(fol, vss) <+ V(fol, vss) - 1e4 * (fol_gain * tail + fol_fix + fol_share * i_sense);
        I(fol, vss) <+ ddt(tau_fol * V(fol, vss));
        i_bias = i_floor + 1e-4 * V(fol, vss);
        i_fol = is_fol * ekv((V(gate, ea) - vt0_fol) / (n_fol * ut));
        I(vin, gate) <+ i_bias;
        I(gate, vss) <+ i_fol;
        I(gate, ea) <+ ddt(cfol * V(gate, ea));

        // DIP DETECTOR
        // ds is held relative to its rest level; the common-gate device and the sink diode
        // are EKV devices that carry i_det each at rest.
        v_rest = n_det * ut * drive(i_det, is_det);
        i_cg = is_det * ekv((v_rest - V(ds, vss)) / (n_det * ut));
        i_sink = is_det * ekv((v_rest + V(ds, vss)) / (n_det * ut));
        I(ds, vss) <+ i_sink - i_cg;
        I(ds, vout) <+ ddt(cd * V(ds, vout));
        I(ds, vss) <+ ddt(cds * V(ds, vss));

        // turn-around mirror: dm is its diode's drive above rest
        i_mirror = is_det * ekv((v_rest + V(dm, vss)) / (n_det * ut));
        I(dm, vss) <+ i_mirror - i_cg;
        I(dm, vss) <+ ddt(cm_det * V(dm, vss));
        I(gate, vss) <+ det_gain * i_mirror;

        // RAILS
        // ea and the gate stay between the rails, as their transistors do; without these the
        // operating point at 5 mA could settle with the gate kilovolts below ground.
        I(vss, ea) <+ g_rail * softmax0(V(vss, ea), 0.05);
        I(ea, vin) <+ g_rail * softmax0(V(ea, vin), 0.05);
        I(vss, gate) <+ g_rail * softmax0(V(vss, gate), 0.05);
        I(gate, vin) <+ g_rail * softmax0(V(gate, vin), 0.05);

        I(ea, vss) <+ gmin * V(ea, vss);
        I(x, vss) <+ gmin * V(x, vss);
        I(gate, vss) <+ gmin * V(gate, vss);
        I(ds, vss) <+ gmin * V(ds, vss);
        I(dm, vss) <+ gmin * V(dm, vss);
    end
endmodule

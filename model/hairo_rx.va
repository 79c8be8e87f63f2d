// The model is small-signal only. Its outputs, cancellation sink and booster never limit, so a record that drives
// the receiver far from the fitted operating point needs the transistors.

`include "disciplines.vams"
`include "constants.vams"

module hairo_rx(iin, outp, outn, iref, pd, vdd, vss);
    inout iin, outp, outn, iref, pd, vdd, vss;
    electrical iin, outp, outn, iref, pd, vdd, vss;
    electrical boost, boost_rate, couple, zt_low, core, core_rate, amp, amp_rate, amp_far;
    electrical loop, loop_filter, loop_rate, rise;

    // input stage, seen from iin
    (* type="instance", units="V", desc="input level" *)
    parameter real vin = 0.45 from (0:inf);
    (* type="instance", units="Ohm", desc="mid-band input resistance" *)
    parameter real rin = 70 from (0:inf);
    (* type="instance", units="F", desc="input capacitance" *)
    parameter real cin = 50e-15 from [0:inf);
    (* type="instance", units="S", desc="booster share of the mid-band input conductance" *)
    parameter real g_boost = 8e-3;
    (* type="instance", units="Hz", desc="booster natural frequency" *)
    parameter real f_boost = 3e9 from (0:inf);
    (* type="instance", desc="booster quality factor" *)
    parameter real q_boost = 0.7 from (0:inf);
    (* type="instance", units="Hz", desc="booster zero, negative in the right half plane" *)
    parameter real fz_boost = 1e12 exclude 0;
    (* type="instance", units="Ohm", desc="input resistance at dc, where the booster is ac-coupled out" *)
    parameter real rin_dc = 180 from (0:inf);
    (* type="instance", units="Hz", desc="booster coupling corner" *)
    parameter real f_couple = 0.8e6 from (0:inf);

    // signal path, input current to open differential output
    (* type="instance", units="Ohm", desc="mid-band transimpedance" *)
    parameter real zt = 700 from (0:inf);
    (* type="instance", desc="transimpedance at dc over mid-band, from the booster coupling" *)
    parameter real zt_dc_ratio = 0.8 from (0:inf);
    (* type="instance", units="Hz", desc="corner of the dc transimpedance step" *)
    parameter real f_zt_dc = 0.3e6 from (0:inf);
    (* type="instance", units="Hz", desc="input stage natural frequency (OUT with the booster)" *)
    parameter real f_out = 4e9 from (0:inf);
    (* type="instance", desc="input stage quality factor" *)
    parameter real q_out = 0.65 from (0:inf);
    (* type="instance", units="Hz", desc="input stage zero" *)
    parameter real fz_out = 9e9 exclude 0;
    (* type="instance", units="Hz", desc="post-amplifier natural frequency" *)
    parameter real f_pa = 6e9 from (0:inf);
    (* type="instance", desc="post-amplifier quality factor" *)
    parameter real q_pa = 0.6 from (0:inf);
    (* type="instance", units="Hz", desc="post-amplifier zero" *)
    parameter real fz_pa = 6e9 exclude 0;
    (* type="instance", units="Hz", desc="post-amplifier far pole" *)
    parameter real f_pa_far = 50e9 from (0:inf);
    (* type="instance", units="Hz", desc="buffer feedthrough zero" *)
    parameter real fz_buf = 30e9 exclude 0;

    // outputs
    (* type="instance", units="Ohm", desc="buffer output resistance, each side" *)
    parameter real rout = 290 from (0:inf);
    (* type="instance", units="F", desc="buffer output capacitance, each side, without the load" *)
    parameter real cout = 30e-15 from [0:inf);
    (* type="instance", units="V", desc="output common mode" *)
    parameter real vcm = 0.4;
    (* type="instance", units="V", desc="output offset, v(outp) - v(outn), held by the loop" *)
    parameter real vos = 0;

    // cancellation loop, differential output to the sink current at iin
    (* type="instance", units="S", desc="loop transconductance at dc" *)
    parameter real g_loop = 1 from (0:inf);
    (* type="instance", units="Hz", desc="loop dominant pole" *)
    parameter real f_loop = 400 from (0:inf);
    (* type="instance", units="Hz", desc="loop second natural frequency (sense filter and OTA)" *)
    parameter real f_loop_filter = 7e6 from (0:inf);
    (* type="instance", desc="loop second quality factor" *)
    parameter real q_loop_filter = 1 from (0:inf);
    (* type="instance", units="Hz", desc="loop zero" *)
    parameter real fz_loop = 1e12 exclude 0;

    // input noise current density: white, a rise with f^2 and flicker, the last two given at 1 GHz
    (* type="instance", units="A/sqrt(Hz)", desc="white input noise" *)
    parameter real in_white = 20e-12 from [0:inf);
    (* type="instance", units="A/sqrt(Hz)", desc="f^2 input noise at 1 GHz" *)
    parameter real in_rise = 4e-12 from [0:inf);
    (* type="instance", units="A/sqrt(Hz)", desc="1/f input noise at 1 GHz" *)
    parameter real in_flicker = 3e-12 from [0:inf);

    // supply and reference
    (* type="instance", units="A", desc="current into vdd" *)
    parameter real idd = 2.8e-3 from [0:inf);
    (* type="instance", units="Ohm", desc="resistance of the reference input" *)
    parameter real rref = 5.6e3 from (0:inf);

    // power-down
    (* type="instance", units="A", desc="current into vdd with pd high" *)
    parameter real idd_off = 0.2e-6 from [0:inf);
    (* type="instance", units="Ohm", desc="input clamp with pd high" *)
    parameter real rclamp = 80 from (0:inf);
    (* type="instance", units="Ohm", desc="reference sink with pd high" *)
    parameter real rref_off = 500 from (0:inf);

    real v, i_boost, i_signal, drive, v_core, v_pair, e, sense, i_loop, on;

    analog begin
        // on is 1 with pd low and 0 with pd high, a smooth step at half the supply; the wake-up is not modelled
        on = 1 / (1 + limexp((V(pd, vss) - 0.5 * V(vdd, vss)) / (0.02 * V(vdd, vss) + 1e-3)));
        v = V(iin, vss) - vin;

        // booster
        I(boost_rate, vss) <+ V(boost_rate, vss) - ddt(V(boost, vss)) / (`M_TWO_PI * f_boost);
        I(boost, vss) <+ V(boost, vss) + V(boost_rate, vss) / q_boost
            + ddt(V(boost_rate, vss)) / (`M_TWO_PI * f_boost) - v;
        i_boost = g_boost * (V(boost, vss) + ddt(V(boost, vss)) / (`M_TWO_PI * fz_boost));

        // booster coupling
        I(couple, vss) <+ V(couple, vss) + ddt(V(couple, vss)) / (`M_TWO_PI * f_couple) - v;

        // input current
        i_signal = cin * ddt(v) + (1 / rin - g_boost) * v + i_boost - (1 / rin - 1 / rin_dc) * V(couple, vss);

        // input stage
        I(zt_low, vss) <+ V(zt_low, vss) + ddt(V(zt_low, vss)) / (`M_TWO_PI * f_zt_dc) - zt * i_signal;
        drive = zt * i_signal - (1 - zt_dc_ratio) * V(zt_low, vss);
        I(core_rate, vss) <+ V(core_rate, vss) - ddt(V(core, vss)) / (`M_TWO_PI * f_out);
        I(core, vss) <+ V(core, vss) + V(core_rate, vss) / q_out
            + ddt(V(core_rate, vss)) / (`M_TWO_PI * f_out) - drive;
        v_core = V(core, vss) + ddt(V(core, vss)) / (`M_TWO_PI * fz_out);

        // post-amplifier
        I(amp_rate, vss) <+ V(amp_rate, vss) - ddt(V(amp, vss)) / (`M_TWO_PI * f_pa);
        I(amp, vss) <+ V(amp, vss) + V(amp_rate, vss) / q_pa
            + ddt(V(amp_rate, vss)) / (`M_TWO_PI * f_pa) - v_core;
        v_pair = V(amp, vss) + ddt(V(amp, vss)) / (`M_TWO_PI * fz_pa);
        I(amp_far, vss) <+ V(amp_far, vss) + ddt(V(amp_far, vss)) / (`M_TWO_PI * f_pa_far) - v_pair;

        // buffer
        e = V(amp_far, vss) + ddt(V(amp_far, vss)) / (`M_TWO_PI * fz_buf);
        I(outp, vss) <+ (V(outp, vss) - on * (vcm + 0.5 * e) - (1 - on) * V(vdd, vss)) / rout + cout * ddt(V(outp, vss));
        I(outn, vss) <+ (V(outn, vss) - on * (vcm - 0.5 * e) - (1 - on) * V(vdd, vss)) / rout + cout * ddt(V(outn, vss));

        // cancellation loop
        sense = V(outp, outn) - vos;
        I(loop, vss) <+ V(loop, vss) + ddt(V(loop, vss)) / (`M_TWO_PI * f_loop) - sense;
        I(loop_rate, vss) <+ V(loop_rate, vss) - ddt(V(loop_filter, vss)) / (`M_TWO_PI * f_loop_filter);
        I(loop_filter, vss) <+ V(loop_filter, vss) + V(loop_rate, vss) / q_loop_filter
            + ddt(V(loop_rate, vss)) / (`M_TWO_PI * f_loop_filter) - V(loop, vss);
        i_loop = g_loop * (V(loop_filter, vss) + ddt(V(loop_filter, vss)) / (`M_TWO_PI * fz_loop));

        I(iin, vss) <+ on * (i_signal + i_loop) + (1 - on) * V(iin, vss) / rclamp;

        // input noise
        // The rise is the derivative of a noise voltage, because a noise current into a resistive internal node did
        // not reach the ddt() branch in ngspice's .noise.
        I(iin, vss) <+ white_noise(in_white * in_white, "white");
        I(iin, vss) <+ flicker_noise(in_flicker * in_flicker * 1e9, 1, "flicker");
        V(rise, vss) <+ white_noise(in_rise * in_rise, "rise");
        I(iin, vss) <+ ddt(V(rise, vss)) / (`M_TWO_PI * 1e9);

        // supply and reference
        I(vdd, vss) <+ on * idd + (1 - on) * idd_off;
        I(iref, vss) <+ on * V(iref, vss) / rref + (1 - on) * V(iref, vss) / rref_off;
        I(pd, vss) <+ 0;
    end
endmodule

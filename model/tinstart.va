`include "constants.vams"
`include "disciplines.vams"

// envelope model of the oscillator: the tank's differential swing
// A(t) sin(2 pi f t) on dp and dn about vdd, the supply current on vdd,
// and the envelope A itself on envelope
module tinstart_envelope(en, dp, dn, envelope, vdd, vss);
    input en;
    output dp, dn, envelope;
    inout vdd, vss;
    electrical en, dp, dn, envelope, vdd, vss;

    // states: time since enable in ns, and the envelope's logarithm
    electrical age, level;

    // tank and carrier
    parameter real freq = 2.2e9 from (0:inf);
    parameter real decay = 0.85e9 from (0:inf);
    parameter real seed = 100e-6 from (0:inf);

    // tail current against age, as a share of its settled value
    parameter real share = 0.7;
    parameter real tau_rise = 1e-9 from (0:inf);
    parameter real delay = 15e-9 from [0:inf);
    parameter real width = 3e-9 from (0:inf);
    parameter real kick = 0.3;
    parameter real tau_kick = 5e-9 from (0:inf);

    // loop gain and current-limited amplitude against that share
    parameter real gain = 2.4 from (1:inf);
    parameter real gain_power = 0.7;
    parameter real limit = 0.8 from (0:inf);
    parameter real limit_power = 1.0;

    // supply current: settled tail, the rest of the bias, and power-down
    parameter real tail = 1e-3 from [0:inf);
    parameter real rest = 0.2e-3 from [0:inf);
    parameter real sleep = 1e-9 from [0:inf);

    // how fast the age resets and the seed is taken back in power-down
    parameter real reset = 2e9 from (0:inf);
    parameter real hold = 1e11 from (0:inf);

    real supply, on, since, lags, rise, step, share_now, positive, loop, current_limit, amplitude, rate, half_swing;

    analog begin
        supply = V(vdd, vss);

        // enable as a smooth step about mid-supply
        on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * supply) / 0.05));

        // age grows at 1 ns per ns while enabled and falls back to zero in power-down
        I(age) <+ 1e-9 * ddt(V(age));
        I(age) <+ -(on - (1 - on) * reset * 1e-9 * V(age));

        // tail share: pre-charge in three lags, then a step at delay that overshoots by kick
        since = 1e-9 * V(age);
        lags = since / tau_rise;
        rise = 1 - limexp(-lags) * (1 + lags + 0.5 * lags * lags);
        step = 0.5 * (1 + tanh((since - delay) / width));
        share_now = share * rise + (1 - share) * step + kick * step * limexp(-(since - delay) / tau_kick);
        positive = 0.5 * (share_now + sqrt(share_now * share_now + 1e-6));

        // small-signal loop gain and the current-limited swing
        loop = gain * pow(positive, gain_power);
        current_limit = limit * pow(positive, limit_power);

        // d(ln A)/dt: tank decay against the pair's describing function, and the seed held in power-down
        amplitude = limexp(V(level));
        rate = on * decay * (loop * current_limit / sqrt(current_limit * current_limit + pow(loop * amplitude, 2)) - 1)
            + (1 - on) * hold * (ln(seed) - V(level));
        I(level) <+ 1e-9 * ddt(V(level));
        I(level) <+ -1e-9 * rate;

        // outputs
        half_swing = 0.5 * amplitude * sin(`M_TWO_PI * freq * $abstime);
        V(dp, vss) <+ supply + half_swing;
        V(dn, vss) <+ supply - half_swing;
        V(envelope, vss) <+ amplitude;
        I(vdd, vss) <+ sleep + on * (rest * rise + tail * positive);
    end
endmodule

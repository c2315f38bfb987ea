`include "disciplines.vams"
`include "constants.vams"

module lowba_va(inp, inn, out, en, iref, vdd, vss, o1);
    inout inp, inn, out, en, iref, vdd, vss, o1;
    electrical inp, inn, out, en, iref, vdd, vss, o1, cz, pslow, pfast, nslow, nfast;
    electrical lagsupply, wake;

    // scale of the lag nodes, volts per ampere
    localparam real rlag = 1e6;

    // rounding of the output devices' drain voltages at zero, so their length modulation keeps its sign
    localparam real vround = 0.01;

    // input stage, gm(vcm) = (gmn exp(kn (vcm - vmid)) + gmp exp(-kp (vcm - vmid))) / (1 + exp(-(vcm - vroll) / wroll))
    parameter real gmn = 1.5e-6 from [0:inf);
    parameter real kn = 1.0;
    parameter real gmp = 1.5e-6 from [0:inf);
    parameter real kp = 1.0;
    parameter real vmid = 0.6;
    parameter real vroll = -1.0;
    parameter real wroll = 0.05 from (0:inf);
    parameter real vlinsink = 0.1 from (0:inf);
    parameter real vlinsource = 0.1 from (0:inf);
    parameter real vos = 0.0;

    // each input's path to O1, a small share through a slow pole and the rest through a fast one
    parameter real wslowp = 0.1 from [0:0.5];
    parameter real fslowp = 100e3 from (0:inf);
    parameter real ffastp = 1e6 from (0:inf);
    parameter real wslown = 0.1 from [0:0.5];
    parameter real fslown = 100e3 from (0:inf);
    parameter real ffastn = 1e6 from (0:inf);

    // first-stage node and its window
    parameter real rout1 = 100e6 from (0:inf);
    parameter real c1 = 0.2e-12 from [0:inf);
    parameter real vo1q = 0.4;
    parameter real vo1lo = 0.1;
    parameter real vo1hi = 1.0;
    parameter real gclamp = 1e-5 from (0:inf);
    parameter real vclamp = 0.01 from (0:inf);

    // miller capacitor and zero
    parameter real cc = 2.5e-12 from (0:inf);
    parameter real rz = 60e3 from (0:inf);
    parameter real cgd = 20e-15 from [0:inf);

    // output stage
    parameter real ispec = 1e-6 from (0:inf);
    parameter real v0 = 0.4;
    parameter real n2 = 1.3 from (0:inf);
    parameter real ipull = 2e-6 from (0:inf);
    parameter real isink = 20e-6 from (0:inf);
    parameter real vpinch = 0.05;
    parameter real lamp = 0.1 from [0:inf);
    parameter real lamn = 0.1 from [0:inf);
    parameter real cout = 0.1e-12 from [0:inf);   // not fitted, small beside the 10 pF load

    // input pins, forward source junctions
    parameter real sn0 = 0.6;
    parameter real sn1 = 0.1;
    parameter real sp0 = 0.3;
    parameter real sp1 = 0.1;
    parameter real isn = 1e-18 from [0:inf);
    parameter real isp = 1e-18 from [0:inf);
    parameter real nj = 1.2 from (0:inf);
    parameter real vsmooth = 0.01 from (0:inf);

    // pins under differential input
    parameter real sn2 = 0.05;
    parameter real sp2 = 0.0;
    parameter real njp = 1.2 from (0:inf);

    // pins against temperature
    parameter real sntc = 0.5e-3;
    parameter real sptc = -1.5e-3;
    parameter real tnom = 27.0;
    parameter real eg = 1.11 from (0:inf);   // gap and exponent of a silicon diode, not fitted
    parameter real xti = 3.0;

    // reference, supply and enable
    parameter real iref0 = 100e-9 from (0:inf);
    parameter real vref0 = 0.5 from (0:inf);
    parameter real nref = 1.5 from (0:inf);
    parameter real iq = 2e-6 from [0:inf);
    parameter real venw = 0.02 from (0:inf);

    // pin capacitance and input noise
    parameter real cinp_vdd = 0 from [0:inf);
    parameter real cinp_vss = 0 from [0:inf);
    parameter real cinn_vdd = 0 from [0:inf);
    parameter real cinn_vss = 0 from [0:inf);
    parameter real cin_diff = 0 from [0:inf);
    parameter real en_white = 0 from [0:inf);
    parameter real en_corner = 1e3 from (0:inf);
    parameter real en_slope = 1.0 from (0:3);
    electrical noise_in;

    // supply paths and wake-up
    parameter real vdd0 = 1.2 from (0:inf);
    parameter real gsup1 = 0.0;
    parameter real csup1 = 0.0;
    parameter real fsup1 = 100e3 from (0:inf);
    parameter real gsup2 = 0.0;
    parameter real csup2 = 0.0;
    parameter real cline = 0.3e-12 from [0:inf);
    parameter real roff = 10e3 from (0:inf);
    parameter real twake = 1e-6 from (0:inf);
    parameter real wspan = 5.0 from (0:inf);
    real awake, share;

    real vt, vcm, vd, vhigh, vlow, enable, iin_ref, scale;
    real gm, i1, vpd, vdsn, vsdp, inom, in, ip, sn, sp;
    real tratio, warming, isnt, ispt;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 30)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog begin
        vt = $vt;

        // junction saturation currents at the circuit's temperature, fitted at tnom
        warming = $temperature - (tnom + `P_CELSIUS0);
        tratio = $temperature / (tnom + `P_CELSIUS0);
        isnt = isn * pow(tratio, xti / nj) * exp((tratio - 1) * eg / (nj * vt));
        ispt = isp * pow(tratio, xti / njp) * exp((tratio - 1) * eg / (njp * vt));

        // reference pin sinks its current like the bias block's diode
        iin_ref = iref0 * (limexp((V(iref, vss) - vref0) / (nref * vt)) - exp(-vref0 / (nref * vt)));
        I(iref, vss) <+ iin_ref;
        enable = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / venw));
        awake = enable * max(iin_ref, 0) / iref0;
        // plain exp, because OpenVAF drops the supply paths' ddt(V(vdd, vss)) from the ac matrix when this is limexp
        share = (exp(min(V(wake, vss) - wspan, 40)) - exp(-wspan)) / (1 - exp(-wspan));
        scale = enable * share;

        // each input through its own path
        I(pslow, vss) <+ (V(pslow, vss) - wslowp * V(inp, vss)) / rlag + ddt(V(pslow, vss)) / (2 * `M_PI * fslowp * rlag);
        I(pfast, vss) <+ (V(pfast, vss) - (1 - wslowp) * V(inp, vss)) / rlag + ddt(V(pfast, vss)) / (2 * `M_PI * ffastp * rlag);
        I(nslow, vss) <+ (V(nslow, vss) - wslown * V(inn, vss)) / rlag + ddt(V(nslow, vss)) / (2 * `M_PI * fslown * rlag);
        I(nfast, vss) <+ (V(nfast, vss) - (1 - wslown) * V(inn, vss)) / rlag + ddt(V(nfast, vss)) / (2 * `M_PI * ffastn * rlag);

        // input stage
        vcm = 0.5 * (V(inp, vss) + V(inn, vss));
        vd = V(pslow, vss) + V(pfast, vss) - V(nslow, vss) - V(nfast, vss) + vos + V(noise_in, vss);
        gm = (gmn * exp(kn * (vcm - vmid)) + gmp * exp(-kp * (vcm - vmid))) / (1 + limexp(-(vcm - vroll) / wroll));
        if (vd > 0)
            i1 = scale * gm * vlinsink * tanh(vd / vlinsink);
        else
            i1 = scale * gm * vlinsource * tanh(vd / vlinsource);

        // first-stage node, window by clamp
        I(o1, vss) <+ i1;
        I(o1, vss) <+ (V(o1, vss) - vo1q) / rout1 + c1 * ddt(V(o1, vss));
        I(o1, vss) <+ gclamp * vclamp * (softplus((V(o1, vss) - vo1hi) / vclamp)
                                         - softplus((vo1lo - V(o1, vss)) / vclamp));

        // miller capacitor with its zero resistor, and the pull-down's own gate-drain capacitance
        I(o1, cz) <+ V(o1, cz) / rz;
        I(cz, out) <+ cc * ddt(V(cz, out));
        I(o1, out) <+ cgd * ddt(V(o1, out));

        // output stage: each device's forward less its reverse current, weak to strong inversion,
        // the pull-down following O1 alone and held under its limit
        vpd = (V(o1, vss) - v0) / n2;
        vdsn = vround * softplus(V(out, vss) / vround);
        vsdp = vround * softplus(V(vdd, out) / vround);
        inom = ispec * (pow(softplus(vpd / (2 * vt)), 2) - pow(softplus((vpd - V(out, vss)) / (2 * vt)), 2))
               * (1 + lamn * (vdsn - 0.5 * V(vdd, vss)));
        in = inom * isink / (abs(inom) + isink + 1e-30);
        ip = scale * ipull * (1 - pow(softplus((vpinch - V(vdd, out)) / (2 * vt)) / softplus(vpinch / (2 * vt)), 2))
             * (1 + lamp * (vsdp - 0.5 * V(vdd, vss)));
        I(vdd, out) <+ ip;
        I(out, vss) <+ in;
        I(out, vss) <+ cout * ddt(V(out, vss));

        // input pins
        vhigh = 0.5 * (V(inp, vss) + V(inn, vss) + sqrt(V(inp, inn) * V(inp, inn) + vsmooth * vsmooth));
        vlow = 0.5 * (V(inp, vss) + V(inn, vss) - sqrt(V(inp, inn) * V(inp, inn) + vsmooth * vsmooth));
        // SP follows INN whichever input is lower: INP's p device drains into the bottom mirror's
        // output, so it can pass only what INN's device feeds the mirror's diode
        sn = sn0 + sn1 * vhigh + sn2 * vlow + sntc * warming;
        sp = sp0 + sp1 * V(inn, vss) + sp2 * V(inp, vss) + sptc * warming;
        I(inp, vss) <+ isnt * (limexp((V(inp, vss) - sn) / (nj * vt)) - 1);
        I(inn, vss) <+ isnt * (limexp((V(inn, vss) - sn) / (nj * vt)) - 1);
        I(vdd, inp) <+ ispt * (limexp((sp - V(inp, vss)) / (njp * vt)) - 1);
        I(vdd, inn) <+ ispt * (limexp((sp - V(inn, vss)) / (njp * vt)) - 1);

        // supply, the rest of the branches
        I(vdd, vss) <+ scale * iq;

        // pin capacitance
        I(inp, vdd) <+ cinp_vdd * ddt(V(inp, vdd));
        I(inp, vss) <+ cinp_vss * ddt(V(inp, vss));
        I(inn, vdd) <+ cinn_vdd * ddt(V(inn, vdd));
        I(inn, vss) <+ cinn_vss * ddt(V(inn, vss));
        I(inp, inn) <+ cin_diff * ddt(V(inp, inn));

        // input-referred noise, the voltage of its own node, added to vd
        I(noise_in, vss) <+ V(noise_in, vss) / rlag;
        I(noise_in, vss) <+ white_noise(en_white * en_white / (rlag * rlag), "white");
        I(noise_in, vss) <+ flicker_noise(en_white * en_white * pow(en_corner, en_slope) / (rlag * rlag),
                                          en_slope, "flicker");

        // wake-up: the tail gate line on IREF and the switches that hold it and O1 low while disabled
        I(iref, vss) <+ cline * ddt(V(iref, vss)) + (1 - enable) * V(iref, vss) / roff;
        I(o1, vss) <+ (1 - enable) * V(o1, vss) / roff;

        // the bias lines it feeds, slewing from their rails across wspan thermal voltages until their
        // diodes take the unit current, then lagging by twake; the scale is the diodes' current above
        // its value at the rails
        I(wake, vss) <+ (share - awake + (1 - enable) * V(wake, vss)) / rlag
                        + twake / (1 - exp(-wspan)) * ddt(V(wake, vss)) / rlag;

        // supply paths into the first-stage node and the output
        I(lagsupply, vss) <+ V(lagsupply, vss) / rlag - scale * csup1 * ddt(V(vdd, vss))
                             + ddt(V(lagsupply, vss)) / (2 * `M_PI * fsup1 * rlag);
        I(vdd, o1) <+ scale * gsup1 * (V(vdd, vss) - vdd0) + V(lagsupply, vss) / rlag;
        I(vdd, out) <+ scale * gsup2 * (V(vdd, vss) - vdd0) + csup2 * ddt(V(vdd, vss));
    end
endmodule

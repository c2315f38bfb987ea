`include "disciplines.vams"
`include "constants.vams"

module lowba_va(inp, inn, out, en, iref, vdd, vss, o1);
    inout inp, inn, out, en, iref, vdd, vss, o1;
    electrical inp, inn, out, en, iref, vdd, vss, o1, cz, lagslow, lagfast;

    // scale of the lag nodes, volts per ampere
    localparam real rlag = 1e6;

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
    parameter real wslow = 0.1 from [0:0.5];
    parameter real fslow = 100e3 from (0:inf);
    parameter real ffast = 1e6 from (0:inf);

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
    parameter real rout2 = 5e6 from (0:inf);
    parameter real vsatp = 0.05 from (0:inf);
    parameter real vsatn = 0.05 from (0:inf);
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

    real vt, vcm, vd, vhigh, vlow, enable, iin_ref, scale;
    real gm, i1, inom, in, ip, sn, sp;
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
        scale = enable * max(iin_ref, 0) / iref0;

        // input stage
        vcm = 0.5 * (V(inp, vss) + V(inn, vss));
        vd = V(inp, inn) + vos;
        gm = (gmn * exp(kn * (vcm - vmid)) + gmp * exp(-kp * (vcm - vmid))) / (1 + limexp(-(vcm - vroll) / wroll));
        if (vd > 0)
            i1 = scale * gm * vlinsink * tanh(vd / vlinsink);
        else
            i1 = scale * gm * vlinsource * tanh(vd / vlinsource);

        // the stage current through its slow and fast paths
        I(lagslow, vss) <+ V(lagslow, vss) / rlag - wslow * i1 + ddt(V(lagslow, vss)) / (2 * `M_PI * fslow * rlag);
        I(lagfast, vss) <+ V(lagfast, vss) / rlag - (1 - wslow) * i1 + ddt(V(lagfast, vss)) / (2 * `M_PI * ffast * rlag);

        // first-stage node, window by clamp
        I(o1, vss) <+ (V(lagslow, vss) + V(lagfast, vss)) / rlag;
        I(o1, vss) <+ (V(o1, vss) - vo1q) / rout1 + c1 * ddt(V(o1, vss));
        I(o1, vss) <+ gclamp * vclamp * (softplus((V(o1, vss) - vo1hi) / vclamp)
                                         - softplus((vo1lo - V(o1, vss)) / vclamp));

        // miller capacitor with its zero resistor, and the pull-down's own gate-drain capacitance
        I(o1, cz) <+ V(o1, cz) / rz;
        I(cz, out) <+ cc * ddt(V(cz, out));
        I(o1, out) <+ cgd * ddt(V(o1, out));

        // output stage, pull-down from weak to strong inversion, held under its limit
        inom = scale * ispec * pow(softplus((V(o1, vss) - v0) / (2 * n2 * vt)), 2);
        in = inom * scale * isink / (inom + scale * isink + 1e-30);
        ip = scale * ipull * tanh(max(V(vdd, out), 0) / vsatp);
        I(vdd, out) <+ ip;
        I(out, vss) <+ in * tanh(max(V(out, vss), 0) / vsatn);
        I(out, vss) <+ scale * (V(out, vss) - 0.5 * V(vdd, vss)) / rout2 + cout * ddt(V(out, vss));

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
    end
endmodule

`include "constants.vams"
`include "disciplines.vams"

module dvcc(y1, y2, x, xs, z, ref, vdd, vss);
    inout y1, y2, x, xs, z, ref, vdd, vss;
    electrical y1, y2, x, xs, z, ref, vdd, vss;
    electrical n;

    // y inputs
    parameter real a1 = 1.0 from (0:inf);
    parameter real a2 = 1.0 from (0:inf);
    parameter real cy = 50e-15 from [0:inf);

    // degenerated pairs: i = it u / (1 + psoft u^2 + |u|^psharp)^(1 / psharp) with u = g vd / it, it falling
    // as the tail leaves saturation
    parameter real it0 = 40e-6 from (0:inf);
    parameter real psharp = 4 from (2:inf);
    parameter real psoft = 0 from [0:inf);
    parameter real vhead = 1.0;
    parameter real vknee = 0.1 from (0:inf);
    parameter real sharp = 2 from (0:inf);

    // pair gain against u = cm - v(ref): g0 exp(gc1 u + gc2 u^2 + gc3 u^3) with u held inside gwin,
    // times a fall of fgh per volt past vgh above ref and of fgl per volt past vgl below it
    parameter real g0 = 100e-6 from (0:inf);
    parameter real gc1 = 0;
    parameter real gc2 = 0;
    parameter real gc3 = 0;
    parameter real gwin = 0.45 from (0:inf);
    parameter real gedge = 0.02 from (0:inf);
    parameter real vgh = 1.0;
    parameter real wgh = 0.05 from (0:inf);
    parameter real fgh = 0 from [0:inf);
    parameter real vgl = 1.0;
    parameter real wgl = 0.05 from (0:inf);
    parameter real fgl = 0 from [0:inf);

    // x loop and class-a stage
    parameter real tx = 5e-9 from (0:inf);
    // a finite dc loop gain, so that the operating point converges
    parameter real a0 = 1e4 from (1:inf);
    // v(x) error -(rx i + rx2 i^2 + rx3 i^3) for i out of x
    parameter real rx = 0 from [0:inf);
    parameter real rx2 = 0;
    parameter real rx3 = 0;
    parameter real isrc = 60e-6 from (0:inf);
    parameter real isnk = 200e-6 from (0:inf);
    parameter real vxlo = 0.5;
    parameter real vxhi = 0.5;

    // z copy and its output
    parameter real beta = 1.0 from (0:inf);
    parameter real cxz = 0 from [0:inf);
    parameter real gz = 0 from [0:inf);
    parameter real cz = 0 from [0:inf);
    // z sink and source edges: square law inside vzlo of vss and vzhi of vdd, rounded over wzlo and wzhi
    parameter real vzlo = 0.5 from (0:inf);
    parameter real wzlo = 0.03 from (0:inf);
    parameter real vzhi = 0.5 from (0:inf);
    parameter real wzhi = 0.03 from (0:inf);

    // current a class-a stage loses at its output v (about ref) with i out of it: its sink side
    // exp(zi1 i + zi2 i^2) (zn1 v + zn2 v^2 + ... + zn5 v^5) and its source side zp2 v^2 + zp3 v^3 + zp4 v^4,
    // less the zn1 v that gz and beta carry; z loses it at v(z) and x at v(x).
    // i and v are held inside zimax and zvmax, a little past the block runs, so the fit is not extrapolated
    parameter real zimax = 50e-6 from (0:inf);
    parameter real zvmax = 0.75 from (0:inf);
    parameter real zi1 = 0;
    parameter real zi2 = 0;
    parameter real zn1 = 0;
    parameter real zn2 = 0;
    parameter real zn3 = 0;
    parameter real zn4 = 0;
    parameter real zn5 = 0;
    parameter real zp2 = 0;
    parameter real zp3 = 0;
    parameter real zp4 = 0;
    // bend of the copy beyond beta, zc2 i^2 + zc3 i^3 + zc4 i^4 + zc5 i^5 with i held inside zimax:
    // a z stage unlike its x twin copies a current that is not in proportion
    parameter real zc2 = 0;
    parameter real zc3 = 0;
    parameter real zc4 = 0;
    parameter real zc5 = 0;

    real cma, cmb, ita, itb, ga, gb, vda, vdb, ia, ib;
    real ix, ixl, fhi, flo, nlo, nhi;

    // vs ln(1 + exp(v / vs)) without overflow
    analog function real softplus;
        input v, vs;
        real v, vs;
        begin
            if (v > 0)
                softplus = v + vs * ln(1 + exp(-v / vs));
            else
                softplus = vs * ln(1 + exp(v / vs));
        end
    endfunction

    // x held within +/-limit by edges of the given width
    analog function real held;
        input x, limit, width;
        real x, limit, width;
        begin
            held = x - softplus(x - limit, width) + softplus(-x - limit, width);
        end
    endfunction

    // share of its saturation current that a pair steers at u = g vd / it
    analog function real steer;
        input u, sharpness, softness;
        real u, sharpness, softness;
        begin
            steer = u / pow(1 + softness * u * u + pow(u * u + 1e-12, sharpness / 2), 1 / sharpness);
        end
    endfunction

    // the tail leaves saturation as the pair's common mode nears vdd
    analog function real tail;
        input head, full, vknee, sharp;
        real head, full, vknee, sharp, u;
        begin
            u = softplus(head, 0.01) / vknee;
            tail = full * u / pow(1 + pow(u, sharp), 1 / sharp) + 1e-9 * full;
        end
    endfunction

    // pair gain over g0 at u volts from ref
    analog function real gshape;
        input u, gc1, gc2, gc3, gwin, gedge, vgh, wgh, fgh, vgl, wgl, fgl;
        real u, gc1, gc2, gc3, gwin, gedge, vgh, wgh, fgh, vgl, wgl, fgl, uc, high, low;
        begin
            uc = held(u, gwin, gedge);
            high = softplus(1 - fgh * softplus(u - vgh, wgh), 1e-3);
            low = softplus(1 - fgl * softplus(-u - vgl, wgl), 1e-3);
            gshape = exp(gc1 * uc + gc2 * uc * uc + gc3 * uc * uc * uc) * high * low;
        end
    endfunction

    // nonlinear part of the current a class-a stage loses at its output
    analog function real stageloss;
        input vout, iout, zimax, zvmax, zi1, zi2, zn1, zn2, zn3, zn4, zn5, zp2, zp3, zp4;
        real vout, iout, zimax, zvmax, zi1, zi2, zn1, zn2, zn3, zn4, zn5, zp2, zp3, zp4, v, i, sink, source;
        begin
            v = held(vout, zvmax, 0.02 * zvmax);
            i = held(iout, zimax, 0.02 * zimax);
            sink = exp(zi1 * i + zi2 * i * i) * v * (zn1 + v * (zn2 + v * (zn3 + v * (zn4 + v * zn5))));
            source = v * v * (zp2 + v * (zp3 + v * zp4));
            stageloss = sink + source - zn1 * v;
        end
    endfunction

    // bend of the z copy in the x current
    analog function real copycurve;
        input iout, zimax, zc2, zc3, zc4, zc5;
        real iout, zimax, zc2, zc3, zc4, zc5, i;
        begin
            i = held(iout, zimax, 0.02 * zimax);
            copycurve = i * i * (zc2 + i * (zc3 + i * (zc4 + i * zc5)));
        end
    endfunction

    // share of a class-a side's current kept at h volts from its rail: square law inside the knee, then one
    analog function real kept;
        input h, knee, width;
        real h, knee, width, lost;
        begin
            lost = softplus(knee - h, width) / softplus(knee, width);
            kept = softplus(1 - lost * lost, 1e-3);
        end
    endfunction

    // smooth class-a limit, flat within 2 % up to half of either limit
    analog function real climit;
        input i, isrc, isnk;
        real i, isrc, isnk, l;
        begin
            l = (i > 0) ? isrc : isnk;
            climit = i / pow(1 + pow(i / l, 4), 0.25);
        end
    endfunction

    analog begin
        // pair currents
        cma = (V(y1) + V(y2)) / 2;
        cmb = (V(xs) + V(ref)) / 2;
        ita = tail(V(vdd) - cma - vhead, it0, vknee, sharp);
        itb = tail(V(vdd) - cmb - vhead, it0, vknee, sharp);
        ga = g0 * gshape(cma - V(ref), gc1, gc2, gc3, gwin, gedge, vgh, wgh, fgh, vgl, wgl, fgl);
        gb = g0 * gshape(cmb - V(ref), gc1, gc2, gc3, gwin, gedge, vgh, wgh, fgh, vgl, wgl, fgl);

        // class-a x stage, a 1 ohm source of limited current
        ix = V(n, x) / 1.0;
        ixl = climit(ix, isrc, isnk);

        // v(x) - v(ref) = a1 v(y1, ref) - a2 v(y2, ref) - rx i(x) - rx2 i(x)^2 - rx3 i(x)^3 once the loop settles
        vda = a1 * V(y1, ref) - a2 * V(y2, ref);
        vdb = V(xs, ref) + rx * ixl + rx2 * ixl * ixl + rx3 * ixl * ixl * ixl;
        ia = ita * steer(ga * vda / ita, psharp, psoft);
        ib = itb * steer(gb * vdb / itb, psharp, psoft);

        // x loop: tx dv(n)/dt = (ia - ib) / g0, held inside the cascodes' range
        nlo = V(vss) + vxlo;
        nhi = V(vdd) - vxhi;
        I(n) <+ 1e-3 * (-(ia - ib) / g0);
        I(n) <+ ddt(1e-3 * tx * V(n));
        I(n) <+ 1e-3 * V(n, ref) / a0;
        I(n) <+ 1e-3 * 100 * (softplus(V(n) - nhi, 0.005) - softplus(nlo - V(n), 0.005));

        I(vss, x) <+ ixl;

        // z copies the x stage, its source falling near vdd and its sink near vss
        fhi = kept(V(vdd, z), vzhi, wzhi);
        flo = kept(V(z, vss), vzlo, wzlo);
        I(vss, z) <+ beta * (isrc * fhi - (isrc - ixl) * flo) + copycurve(ixl, zimax, zc2, zc3, zc4, zc5);
        I(vss, z) <+ ddt(beta * cxz * V(x, vss));
        I(z, ref) <+ gz * V(z, ref);
        I(vss, z) <+ stageloss(V(x, ref), ixl, zimax, zvmax, zi1, zi2, zn1, zn2, zn3, zn4, zn5, zp2, zp3, zp4)
                   - stageloss(V(z, ref), ixl, zimax, zvmax, zi1, zi2, zn1, zn2, zn3, zn4, zn5, zp2, zp3, zp4);
        I(z, vss) <+ ddt(cz * V(z, vss));

        // gate loads
        I(y1, vss) <+ ddt(cy * V(y1, vss));
        I(y2, vss) <+ ddt(cy * V(y2, vss));
        I(xs, vss) <+ ddt(cy * V(xs, vss));
    end
endmodule

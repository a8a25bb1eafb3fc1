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

    // degenerated pairs: i = it tanh(g vd / it), it and g falling as the tail leaves saturation
    parameter real it0 = 40e-6 from (0:inf);
    parameter real vhead = 1.0;
    parameter real vknee = 0.1 from (0:inf);
    parameter real sharp = 2 from (0:inf);
    parameter real g0 = 100e-6 from (0:inf);
    parameter real vghead = 1.0;
    parameter real vgknee = 0.1 from (0:inf);
    parameter real gsharp = 2 from (0:inf);

    // x loop and class-a stage
    parameter real tx = 5e-9 from (0:inf);
    // a finite dc loop gain, so that the operating point converges
    parameter real a0 = 1e4 from (1:inf);
    parameter real rx = 0 from [0:inf);
    parameter real isrc = 60e-6 from (0:inf);
    parameter real isnk = 200e-6 from (0:inf);
    parameter real vxlo = 0.5;
    parameter real vxhi = 0.5;

    // z copy and its output
    parameter real beta = 1.0 from (0:inf);
    parameter real cxz = 0 from [0:inf);
    parameter real gz = 0 from [0:inf);
    parameter real cz = 0 from [0:inf);
    parameter real vzlo = 0.3;
    parameter real vzhi = 0.3;
    parameter real vzk = 0.03 from (0:inf);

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

    // the tail leaves saturation as the pair's common mode nears vdd
    analog function real tail;
        input head, full, vknee, sharp;
        real head, full, vknee, sharp, u;
        begin
            u = softplus(head, 0.01) / vknee;
            tail = full * u / pow(1 + pow(u, sharp), 1 / sharp) + 1e-9 * full;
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
        ga = tail(V(vdd) - cma - vghead, g0, vgknee, gsharp);
        gb = tail(V(vdd) - cmb - vghead, g0, vgknee, gsharp);

        // class-a x stage, a 1 ohm source of limited current
        ix = V(n, x) / 1.0;
        ixl = climit(ix, isrc, isnk);

        // v(x) - v(ref) = a1 v(y1, ref) - a2 v(y2, ref) - rx i(x) once the loop settles
        vda = a1 * V(y1, ref) - a2 * V(y2, ref);
        vdb = V(xs, ref) + rx * ixl;
        ia = ita * tanh(ga * vda / ita);
        ib = itb * tanh(gb * vdb / itb);

        // x loop: tx dv(n)/dt = (ia - ib) / g0, held inside the cascodes' range
        nlo = V(vss) + vxlo;
        nhi = V(vdd) - vxhi;
        I(n) <+ 1e-3 * (-(ia - ib) / g0);
        I(n) <+ ddt(1e-3 * tx * V(n));
        I(n) <+ 1e-3 * V(n, ref) / a0;
        I(n) <+ 1e-3 * 100 * (softplus(V(n) - nhi, 0.005) - softplus(nlo - V(n), 0.005));

        I(vss, x) <+ ixl;

        // z copies the x stage, its source falling near vdd and its sink near vss
        fhi = 1 / (1 + exp(-(V(vdd, z) - vzhi) / vzk));
        flo = 1 / (1 + exp(-(V(z, vss) - vzlo) / vzk));
        I(vss, z) <+ beta * (isrc * fhi - (isrc - ixl) * flo);
        I(vss, z) <+ ddt(beta * cxz * V(x, vss));
        I(z, ref) <+ gz * V(z, ref);
        I(z, vss) <+ ddt(cz * V(z, vss));

        // gate loads
        I(y1, vss) <+ ddt(cy * V(y1, vss));
        I(y2, vss) <+ ddt(cy * V(y2, vss));
        I(xs, vss) <+ ddt(cy * V(xs, vss));
    end
endmodule

// Wide-range transconductance amplifier, behavioural: Iout = Ipos or Ineg times tanh(kappa (Vd - Vos) / (2 UT))
`include "constants.vams"
`include "disciplines.vams"

module ota_tanh(inp, inn, out, ibias, vdd, vss);
    inout inp, inn, out, ibias, vdd, vss;
    electrical inp, inn, out, ibias, vdd, vss;

    // GRID OF THE SIZING FIGURES
    // Each figure is given at three temperatures (index a) and three supplies (index b). Kappa's
    // second index is the input common mode, at half of each supply, because the pair's source
    // follows the inputs. Between grid points the figures are quadratic, and flat beyond them.
    parameter real temp0 = -40.0;
    parameter real temp1 = 27.0;
    parameter real temp2 = 125.0;
    parameter real vdd0 = 2.2;
    parameter real vdd1 = 3.3;
    parameter real vdd2 = 3.6;

    parameter real kappa00 = 0.8 from (0:1);
    parameter real kappa01 = 0.8 from (0:1);
    parameter real kappa02 = 0.8 from (0:1);
    parameter real kappa10 = 0.8 from (0:1);
    parameter real kappa11 = 0.8 from (0:1);
    parameter real kappa12 = 0.8 from (0:1);
    parameter real kappa20 = 0.8 from (0:1);
    parameter real kappa21 = 0.8 from (0:1);
    parameter real kappa22 = 0.8 from (0:1);

    parameter real vos00 = 0.0;
    parameter real vos01 = 0.0;
    parameter real vos02 = 0.0;
    parameter real vos10 = 0.0;
    parameter real vos11 = 0.0;
    parameter real vos12 = 0.0;
    parameter real vos20 = 0.0;
    parameter real vos21 = 0.0;
    parameter real vos22 = 0.0;

    parameter real tail00 = 1.0 from (0:inf);
    parameter real tail01 = 1.0 from (0:inf);
    parameter real tail02 = 1.0 from (0:inf);
    parameter real tail10 = 1.0 from (0:inf);
    parameter real tail11 = 1.0 from (0:inf);
    parameter real tail12 = 1.0 from (0:inf);
    parameter real tail20 = 1.0 from (0:inf);
    parameter real tail21 = 1.0 from (0:inf);
    parameter real tail22 = 1.0 from (0:inf);

    parameter real pos00 = 1.0 from (0:inf);
    parameter real pos01 = 1.0 from (0:inf);
    parameter real pos02 = 1.0 from (0:inf);
    parameter real pos10 = 1.0 from (0:inf);
    parameter real pos11 = 1.0 from (0:inf);
    parameter real pos12 = 1.0 from (0:inf);
    parameter real pos20 = 1.0 from (0:inf);
    parameter real pos21 = 1.0 from (0:inf);
    parameter real pos22 = 1.0 from (0:inf);

    parameter real neg00 = 1.0 from (0:inf);
    parameter real neg01 = 1.0 from (0:inf);
    parameter real neg02 = 1.0 from (0:inf);
    parameter real neg10 = 1.0 from (0:inf);
    parameter real neg11 = 1.0 from (0:inf);
    parameter real neg12 = 1.0 from (0:inf);
    parameter real neg20 = 1.0 from (0:inf);
    parameter real neg21 = 1.0 from (0:inf);
    parameter real neg22 = 1.0 from (0:inf);

    parameter real gain00 = 1000.0 from (0:inf);
    parameter real gain01 = 1000.0 from (0:inf);
    parameter real gain02 = 1000.0 from (0:inf);
    parameter real gain10 = 1000.0 from (0:inf);
    parameter real gain11 = 1000.0 from (0:inf);
    parameter real gain12 = 1000.0 from (0:inf);
    parameter real gain20 = 1000.0 from (0:inf);
    parameter real gain21 = 1000.0 from (0:inf);
    parameter real gain22 = 1000.0 from (0:inf);

    // IBIAS input, an exponential diode that passes ibias_ref at vbias
    parameter real ibias_ref = 100e-9 from (0:inf);
    parameter real vbias0 = 0.6;
    parameter real vbias1 = 0.6;
    parameter real vbias2 = 0.6;
    parameter real kbias0 = 0.7 from (0:1);
    parameter real kbias1 = 0.7 from (0:1);
    parameter real kbias2 = 0.7 from (0:1);

    analog function real quadratic;
        input x, x0, x1, x2, y0, y1, y2;
        real x, x0, x1, x2, y0, y1, y2, xc;
        begin
            xc = x;
            if (xc < x0)
                xc = x0;
            if (xc > x2)
                xc = x2;
            quadratic = y0 * (xc - x1) * (xc - x2) / ((x0 - x1) * (x0 - x2))
                      + y1 * (xc - x0) * (xc - x2) / ((x1 - x0) * (x1 - x2))
                      + y2 * (xc - x0) * (xc - x1) / ((x2 - x0) * (x2 - x1));
        end
    endfunction

    analog function real grid;
        input t, v, t0, t1, t2, v0, v1, v2, y00, y01, y02, y10, y11, y12, y20, y21, y22;
        real t, v, t0, t1, t2, v0, v1, v2, y00, y01, y02, y10, y11, y12, y20, y21, y22, row0, row1, row2;
        begin
            // OpenVAF gives wrong values for a call of quadratic nested in the arguments of another,
            // so each row is taken first.
            row0 = quadratic(v, v0, v1, v2, y00, y01, y02);
            row1 = quadratic(v, v0, v1, v2, y10, y11, y12);
            row2 = quadratic(v, v0, v1, v2, y20, y21, y22);
            grid = quadratic(t, t0, t1, t2, row0, row1, row2);
        end
    endfunction

    real tc, ut, supply, common, vbias, kbias, ib, kappa, vos, itail, ipos, ineg, gain;
    real x, shape, share, iout, gout, room_src, room_snk, isrc;

    analog begin
        tc = $temperature - `P_CELSIUS0;
        ut = `P_K * $temperature / `P_Q;
        supply = V(vdd, vss);
        common = (V(inp, vss) + V(inn, vss)) / 2;

        // Bias current read from IBIAS
        vbias = quadratic(tc, temp0, temp1, temp2, vbias0, vbias1, vbias2);
        kbias = quadratic(tc, temp0, temp1, temp2, kbias0, kbias1, kbias2);
        ib = ibias_ref * (limexp(kbias * (V(ibias, vss) - vbias) / ut) - exp(-kbias * vbias / ut));
        I(ibias, vss) <+ ib;
        ib = max(ib, 0.0);

        // Figures at this temperature, supply and common mode
        kappa = grid(tc, 2 * common, temp0, temp1, temp2, vdd0, vdd1, vdd2,
                     kappa00, kappa01, kappa02, kappa10, kappa11, kappa12, kappa20, kappa21, kappa22);
        vos = grid(tc, supply, temp0, temp1, temp2, vdd0, vdd1, vdd2,
                   vos00, vos01, vos02, vos10, vos11, vos12, vos20, vos21, vos22);
        itail = ib * grid(tc, supply, temp0, temp1, temp2, vdd0, vdd1, vdd2,
                          tail00, tail01, tail02, tail10, tail11, tail12, tail20, tail21, tail22);
        ipos = itail * grid(tc, supply, temp0, temp1, temp2, vdd0, vdd1, vdd2,
                            pos00, pos01, pos02, pos10, pos11, pos12, pos20, pos21, pos22);
        ineg = itail * grid(tc, supply, temp0, temp1, temp2, vdd0, vdd1, vdd2,
                            neg00, neg01, neg02, neg10, neg11, neg12, neg20, neg21, neg22);
        gain = grid(tc, supply, temp0, temp1, temp2, vdd0, vdd1, vdd2,
                    gain00, gain01, gain02, gain10, gain11, gain12, gain20, gain21, gain22);

        // Transfer
        x = kappa * (V(inp, inn) - vos) / (2 * ut);
        shape = tanh(x);
        share = (1 + shape) / 2;
        if (x >= 0)
            iout = ipos * shape;
        else
            iout = ineg * shape;

        // Output conductance Gm / gain, about half the supply
        gout = itail * kappa / (2 * ut) / gain;
        iout = iout - gout * (V(out, vss) - supply / 2);

        // Soft limits: the output device runs out of drain voltage near its rail
        room_src = 1 - exp(-max(V(vdd, out), 0.0) / ut);
        room_snk = 1 - exp(-max(V(out, vss), 0.0) / ut);
        if (iout >= 0)
            iout = iout * room_src;
        else
            iout = iout * room_snk;

        // Supply: the pair's two branches, the second mirrored once more, and the output devices
        isrc = share * itail * room_src;
        I(vdd, vss) <+ itail * (2 - share);
        I(vdd, out) <+ isrc;
        I(out, vss) <+ isrc - iout;
    end
endmodule

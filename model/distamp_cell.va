`include "disciplines.vams"

module distamp_cell(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;
    electrical lag, mid;

    // small signal, from the cell's Y-parameters over 0.5 to 1.5 GHz
    parameter real gm = 38e-3 from (0:inf);
    parameter real tau = 8.6e-12 from [0:inf);
    parameter real cgs = 256e-15 from [0:inf);
    parameter real cds = 100e-15 from [0:inf);
    parameter real ro = 7.5e3 from (0:inf);

    // the cascode's mid node, seen from the drain through the cascode's gain
    parameter real rmid = 11e3 from (0:inf);
    parameter real cmid = 15e-15 from [0:inf);

    // the cell's measured bias. the model is linear about this point, so that the lines and
    // terminations around it sit at the transistors' dc levels
    parameter real vgs = 0.86;
    parameter real vds = 1.7;
    parameter real ids = 4.5e-3 from [0:inf);

    analog begin
        I(in, vss) <+ ddt(cgs * V(in, vss));

        // the phase of Y21 as a single pole. the lag node follows v(in) at dc and is scaled by gm
        // to keep its row of the matrix in step with the others
        I(lag, vss) <+ gm * (V(lag, vss) - V(in, vss));
        I(lag, vss) <+ ddt(gm * tau * V(lag, vss));

        I(out, vss) <+ ids + gm * (V(lag, vss) - vgs) + (V(out, vss) - vds) / ro;
        I(out, vss) <+ ddt(cds * V(out, vss));
        I(out, mid) <+ V(out, mid) / rmid;
        I(mid, vss) <+ ddt(cmid * V(mid, vss));
    end
endmodule

`include "disciplines.vams"

module distamp_cell(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;
    electrical lag, gate;

    // small signal, from the cell's Y-parameters over 0.5 to 1.5 GHz
    parameter real gm = 38e-3 from (0:inf);
    parameter real tau = 8.6e-12 from [0:inf);
    parameter real cgs = 256e-15 from [0:inf);
    parameter real cds = 100e-15 from [0:inf);
    parameter real ro = 7.5e3 from (0:inf);

    // the cascode's gate network. the drain reaches the gate node through the cascode's cgd, and the
    // cascode turns the gate swing back into drain current, so Re(Y22) rises near the node's 1 GHz corner.
    // rgate and cgate are the branch that this adds at the drain, not the parts on the gate node
    parameter real rgate = 11e3 from (0:inf);
    parameter real cgate = 15e-15 from [0:inf);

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
        I(out, gate) <+ V(out, gate) / rgate;
        I(gate, vss) <+ ddt(cgate * V(gate, vss));
    end
endmodule

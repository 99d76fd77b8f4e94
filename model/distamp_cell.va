`include "disciplines.vams"

module distamp_cell(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;

    // small signal, from the cell's Y-parameters at 1 GHz
    parameter real gm = 38e-3 from (0:inf);
    parameter real cgs = 240e-15 from [0:inf);
    parameter real cds = 100e-15 from [0:inf);
    parameter real ro = 10e3 from (0:inf);

    // the cell's measured bias. the model is linear about this point, so that the lines and
    // terminations around it sit at the transistors' dc levels
    parameter real vgs = 0.86;
    parameter real vds = 1.7;
    parameter real ids = 4.5e-3 from [0:inf);

    analog begin
        I(in, vss) <+ ddt(cgs * V(in, vss));
        I(out, vss) <+ ids + gm * (V(in, vss) - vgs) + (V(out, vss) - vds) / ro;
        I(out, vss) <+ ddt(cds * V(out, vss));
    end
endmodule

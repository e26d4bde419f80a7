`include "constants.vams"
`include "disciplines.vams"

// The parameter values are those that scripts/fit_veriloga.py prints from the schematic at tt,
// 27 C, vdd = 1.5 V, and tests/test_veriloga.py holds them equal. The model has no corner, temperature or supply dependence.

module cccii_p(vdd, vss, y, x, z, ib);
    inout vdd, vss, y, x, z, ib;
    electrical vdd, vss, y, x, z, ib;
    electrical xi, zp;

    // x resistance, rx0 (io / 1 uA) ** -rx_exp
    parameter real rx0 = 17065 from (0:inf);
    parameter real rx_exp = 0.91827 from [0:2];

    // current gain and its pole, fp0 (io / 1 uA) ** fp_exp
    parameter real alpha = 1.0005;
    parameter real fp0 = 6.9815e6 from (0:inf);
    parameter real fp_exp = 0.61165 from [0:2];

    // z output resistance, rz0 (io / 1 uA) ** -rz_exp
    parameter real rz0 = 6.0316e10 from (0:inf);
    parameter real rz_exp = 0.96104 from [0:2];

    // port capacitance
    parameter real cy = 2.3989e-13 from [0:inf);
    parameter real cx = 1.3731e-13 from [0:inf);
    parameter real cz = 2.3046e-14 from [0:inf);

    // bias input, vib_ref + vib_slope ln(io / 1 uA)
    parameter real vib_ref = 0.40403;
    parameter real vib_slope = 0.080268 from (0:inf);

    // supply current, idd0 + idd_gain io
    parameter real idd0 = 1.1992e-6 from [0:inf);
    parameter real idd_gain = 6.2712 from [0:inf);

    // a floor on io keeps rx and rz finite while the bias node is still far from its solution
    parameter real io_floor = 1e-9 from (0:inf);

    localparam real io_unit = 1e-6;
    localparam real scale = 1e3;

    real io, level, rx, rz, fp, ix;

    analog begin
        // bias input
        io = io_unit * limexp((V(ib, vss) - vib_ref) / vib_slope);
        I(ib, vss) <+ io;
        level = max(io, io_floor) / io_unit;

        rx = rx0 * pow(level, -rx_exp);
        rz = rz0 * pow(level, -rz_exp);
        fp = fp0 * pow(level, fp_exp);

        // x follows y through rx
        V(xi, vss) <+ V(y, vss);
        ix = V(x, xi) / rx;
        I(x, xi) <+ ix;

        // ix through one pole, as a voltage of scale * ix on zp
        I(zp, vss) <+ V(zp, vss) / scale - ix;
        I(zp, vss) <+ ddt(V(zp, vss)) / (scale * `M_TWO_PI * fp);

        // z output
        I(z, vss) <+ alpha * V(zp, vss) / scale;
        I(z, vss) <+ V(z, vss) / rz;
        I(z, vss) <+ cz * ddt(V(z, vss));

        // port capacitance and supply
        I(y, vss) <+ cy * ddt(V(y, vss));
        I(x, vss) <+ cx * ddt(V(x, vss));
        I(vdd, vss) <+ idd0 + idd_gain * io;
    end
endmodule

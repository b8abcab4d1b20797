// ==============================================================================
// ta_gm_cell.va  Differential gm cell of one down-sized stage
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module ta_gm_cell(gp, gn, dp, dn, vss);
    inout gp, gn, dp, dn, vss;
    electrical gp, gn, dp, dn, vss;
    electrical gate_p, gate_n;

    // per-side values of the half circuit
    parameter real gm    = 60m  from (0:inf);    // transconductance of one side, S
    parameter real itail = 24m  from (0:inf);    // tail current, A
    parameter real cgs   = 200f from [0:inf);    // gate to common source, F
    parameter real cgd   = 80f  from [0:inf);    // gate to own drain, F
    parameter real cn    = 80f  from [0:inf);    // gate to opposite drain, F
    parameter real cdb   = 100f from [0:inf);    // drain to ground, F
    parameter real gds   = 3m   from [0:inf);    // drain conductance, S
    parameter real rg    = 1    from (0:inf);    // gate resistance, ohm

    real vin, swing;

    analog begin
        // gate resistance
        I(gp, gate_p) <+ V(gp, gate_p) / rg;
        I(gn, gate_n) <+ V(gn, gate_n) / rg;

        // pair current, saturating at the tail current
        vin   = V(gate_p, gate_n);
        swing = itail / 2 * tanh(gm * vin / itail);
        I(dp, vss) <+ itail / 2 + swing;
        I(dn, vss) <+ itail / 2 - swing;

        // drain conductance, differential only
        I(dp, dn) <+ gds / 2 * V(dp, dn);

        // gate capacitance
        I(gate_p, vss) <+ ddt(cgs * V(gate_p, vss));
        I(gate_n, vss) <+ ddt(cgs * V(gate_n, vss));

        // feedback, own side and neutralisation
        I(gp, dp) <+ ddt(cgd * V(gp, dp));
        I(gn, dn) <+ ddt(cgd * V(gn, dn));
        I(gp, dn) <+ ddt(cn * V(gp, dn));
        I(gn, dp) <+ ddt(cn * V(gn, dp));

        // drain capacitance
        I(dp, vss) <+ ddt(cdb * V(dp, vss));
        I(dn, vss) <+ ddt(cdb * V(dn, vss));
    end
endmodule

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
    parameter real gm     = 60m  from (0:inf);    // transconductance of one side, S
    parameter real itail  = 24m  from (0:inf);    // tail current, A
    parameter real cgs    = 200f from [0:inf);    // gate to common source, F
    parameter real cgd    = 80f  from [0:inf);    // gate to own drain, F
    parameter real cn     = 80f  from [0:inf);    // gate to opposite drain, F
    parameter real cdb    = 100f from [0:inf);    // drain to ground, F
    parameter real gds    = 3m   from [0:inf);    // drain conductance, S
    parameter real rg     = 1    from (0:inf);    // gate resistance, ohm

    // large signal, from the block's DC sweeps
    parameter real isteer = 12m  from (0:inf);    // steered current at full tanh, A
    parameter real vfloor = 0.1;                  // drain voltage of no current, V
    parameter real vknee  = 0.2  from (0:inf);    // drain limit knee width, V
    parameter real vdrain = 0.9;                  // operating drain voltage, V

    real vin, kept, swing, side_p, side_n, limit_p, limit_n, lost_p, lost_n, slope;

    analog begin
        // gate resistance
        I(gp, gate_p) <+ V(gp, gate_p) / rg;
        I(gn, gate_n) <+ V(gn, gate_n) / rg;

        // Tail current steered by the gates. The steering is raised by what
        // the drain limit takes back at the operating point, so that with the
        // drains there the cell steers isteer tanh(gm vin / (2 isteer)).
        vin    = V(gate_p, gate_n);
        kept   = tanh((vdrain - vfloor) / vknee);
        swing  = isteer * tanh(gm * vin / (2 * isteer)) / (2 * kept - 1);
        side_p = itail / 2 + swing;
        side_n = itail / 2 - swing;

        // drain limit, the share each side keeps
        limit_p = tanh((V(dp, vss) - vfloor) / vknee);
        limit_n = tanh((V(dn, vss) - vfloor) / vknee);

        // A side whose drain nears the common source loses current to the
        // other side, as the tail still draws its whole current.
        lost_p = side_p * (1 - limit_p);
        lost_n = side_n * (1 - limit_n);
        I(dp, vss) <+ side_p - lost_p + lost_n;
        I(dn, vss) <+ side_n - lost_n + lost_p;

        // drain conductance, differential only, less the limit's own slope
        // at the operating point so that the small-signal gds stays fitted
        slope = (1 - kept * kept) / vknee;
        I(dp, dn) <+ (gds - itail * slope) / 2 * V(dp, dn);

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

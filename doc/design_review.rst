.. ==============================================================================
.. design_review.rst  Design review findings and their runs
.. ==============================================================================

==========================================
Design review of the distributed amplifier
==========================================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it,
who worked concrete cases through headroom, range, stability, start-up and run
time. A second reading of the plan added R10 and R11. The table below gives each
finding with its failing case, severity, the fix taken and the run that covers
it. Figures are from the schematic with estimated wire loads, in the run
`signoff run signoff/taper_amp.toml` and the crossings of `make crossings`.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Cgd as a gate-drain element gives mu of 0.6 to 0.7 near 20 GHz at tt and
       ff_cold, and S22 at 12 GHz of -7.3 to -8.0 dB.
     - fatal
     - RF device (rfmode = 1), cross-coupled neutralisation devices of half the
       pair width, Cgd kept as its own element.
     - sparam mu_min, mu_min_ghz and s22_max_db at every corner. Differential
       mu stays at or above 1.43 from 0.5 to 40 GHz.
   * - R2
     - A gm cell without Cgd is 1.0 to 2.1 dB high at 6 and 10 GHz.
     - serious
     - The Verilog-A cell will carry Cgd from the same block simulation.
     - Not built yet. The model bench and its planted fault are listed as
       pending.
   * - R3
     - At ss, wcs, 1.08 V and 125 C the stack has no headroom, and
       long-channel reference devices break gm tracking.
     - fatal
     - Pairs at 60 uA/um, reference NMOS as two-finger copies of the pair
       device, replica fed by a wide PMOS, mirror input at the tails' drain
       voltage.
     - bias bench at every corner and at the crossings. The tail and feed
       margins are below 50 mV and listed as pending.
   * - R4
     - Tails out of saturation follow the replica, and stage 3 loses 1.3 dB.
     - serious
     - Mirror input stacked under a pair copy on vgcm, sized against DIBL.
     - bias tail ratio rows, 0.5% to 2.3% over the corners.
   * - R5
     - The resistor corner tilts the band by about 1 dB at 12 GHz.
     - serious
     - Typical ripple 0.2 dB with no slope, 1 dB of tilt budgeted at each
       extreme.
     - sparam ripple_db and slope_db at every corner, and the crossings with
       typical devices and rppd at wcs and bcs (slope -0.79 and +0.71 dB).
   * - R6
     - A start-up row compared with the circuit's own operating point passes a
       reference stuck at zero.
     - serious
     - Reference value from an operating point forced with .nodeset and
       checked against the design gm times rs, start-up branch current
       printed, power printed only once the bias is on.
     - startup bench at every corner. The planted fault that disconnects the
       start-up injector is pending.
   * - R7
     - A dead mismatch sample passes the Scd21 row.
     - serious
     - The sparam post prints no figure and fails when Sdd21 at 2 GHz is below
       0 dB. Each pair half is written as its layout instances.
     - pytest case with a dead sample, and the 30-sample run.
   * - R8
     - Turn-on at ss_cold takes 50 to 160 ns, and no bench drives en low or
       glitches it.
     - serious
     - Replica fed at 0.8 to 1.9 mA, function window opened after the
       measured turn-on, enable bench with a 2 ns glitch.
     - function turn_on_ns and the enable bench at every corner, with rows
       of 100 ns. Turn-on takes 29 to 62 ns.
   * - R9
     - The common mode is unstable while every differential row passes.
     - serious
     - Damped vdd decoupling, and common-mode dampers on the drain padding
       midpoints.
     - sparam mu_cm_min at every corner (1.04 or more above 0.5 GHz), and the
       cm_pulse bench, whose second peak over first is a row of 0.3.
   * - R10
     - Slow, hot devices at 1.08 V with bcs resistors were said to push the
       pairs into triode.
     - serious
     - No change needed for the pairs. At that crossing the stage 1 drain sits
       at 0.87 V with 463 mV of margin and Sdd21 at 2 GHz is 6.19 dB. The feed
       PMOS is out of saturation there, as at ss_hot.
     - bias and sparam benches at the crossing ss_hot_res_bcs.
   * - R11
     - Removing the core's wire loads once it is drawn would also remove those
       on the lines, terminations and couplings outside it.
     - serious
     - The estimated wire loads are split into those inside the core, which
       extraction replaces, and those outside, which stay.
     - Structure of the top cell. Takes effect with the drawn core, which is
       pending.

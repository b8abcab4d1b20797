# Drain network pin straps short of the Metal4 spacing (fixed)

**Seen.** A KLayout space check of the drawn drain network of f89ae4f
found the stage 2 and 3 pin straps (Metal4, 0.6 um wide) 0.23 um from the
Metal4 of the reverse terminations' vdd and line head stacks (1.77 um wide)
over a run of 9.96 um, four places at x = 6 um, y = +-2.985 and +-4.865 um.
The kit's rule M4.e asks for 0.24 um beside a line wider than 0.39 um over
a run of more than 1.0 um. `signoff run signoff/ta_drain_net.toml` passed
DRC with them.

**Cause.** The straps' heights were typed as numbers, apart from the head
stacks they lie between. The kit's deck checks Mn.e as the separation of a
metal from its own wide part, which reports nothing when both lines are
wide (the README, section 5).

**Fix.** layout/ta_drain_net.py stacks the two straps up from the vdd head,
0.3 um apart, and stops on an assertion if they come within 0.3 um of the
line head. The same check then found no such place on Metal1 to Metal5 of
the three drawn blocks of 08a7391, and `.ci/run` on a clean clone of
08a7391 passed (the datasheet, section 4.5).

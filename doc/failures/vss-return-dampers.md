# Common-mode mu 0.96 with the vss return on the extracted core (fixed)

**Seen.** With 0.3 nH in the vss return, common-mode mu of the extracted
amplifier was 0.959 at ss_hot at 15.0 GHz, and 1.0004 or more at the other
corners (`.ci/run` on b1f6166 and the release run on f714df1).

**Cause.** The drawn core's extra capacitance moved the stage common-mode
resonance with the vss inductance close to the drain pads' dampers, which at
80, 160 and 320 ohm were too light to hold mu above 1 at the slow, hot corner.

**Fix.** The dampers are 0.7 of their former length (65, 127 and 252 ohm with
wcs rppd at 27 C). Lengths of 0.4 and 0.25 made it worse at ss_hot (0.983 and
0.870), and 1.6 much worse (0.764). With 0.7, common-mode mu with the vss
return is at least 1.037 above 0.5 GHz at every corner, the ideal-vss figure
rises from 0.866 to 0.876 at worst, the ring ratio stays 0.280, and the
differential figures are unchanged (`.ci/run` on 3086e35, extracted core).
The slow, hot crossing with bcs passives stayed at 0.477 until the line
inductor model was corrected, when the dampers were lengthened again (failure
note 'Common-mode mu 0.477 with vss inductance at the slow, hot crossing').

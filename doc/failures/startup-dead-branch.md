# Start-up bench blind to a dead start-up branch

**Seen.** With the start-up injector deleted, the 100 us supply ramp with en
tied to vdd ended with the same reference current to five digits, so the
startup bench passed a reference with no start-up circuit.

**Cause.** With en tied to vdd, the beta multiplier starts from leakage while
the supply ramps. It does not start from leakage once vdd is steady and en
rises, which is how the amplifier is used.

**Fix.** A case with en held low through the 100 us ramp and raised afterwards
(benches/startup_enable.sp), whose stage 3 tail current against the forced
operating point and turn-on are rows. With the injector's drain cut by the
planted patch, the tail current ends 100% below its started value at tt
(`signoff sim signoff/taper_amp.toml startup_enable --corner tt` on a patched
copy, schematic), and the same case without the patch gives 42 ns and an
error below 0.001%.

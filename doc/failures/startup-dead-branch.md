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

With the case restarted from the ramp's end state, the planted cut leaves the
stage 3 tail 100% low at tt, ss_cold and ff_cold and 99.9998% at ss_hot, while
at ff_hot leakage starts the reference slowly and it ends 8.4% low with no
settled turn-on (the fault run of `signoff run signoff/taper_amp.toml`,
extracted core, post rerun on its data).


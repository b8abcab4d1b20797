# Slow turn-on once the core is extracted

**Seen.** On the extracted core the en-after-ramp case turned on in 72.7 ns at
tt against 42 ns on the schematic, and the function bench at ss_hot had not
settled when its run ended 98 ns after en (`signoff sim
signoff/taper_amp.toml startup_enable --corner tt` and `function --corner
ss_hot`, extracted). The reference stayed at zero for the first 25 to 40 ns
after en.

**Cause.** The start-up node (kick) carried 35 fF of wiring, 14 fF of it to
enb and 12 fF to the rs source. Its Metal4 track ran the full width of the
channel, because the start-up and enable PMOS sat at the east end of the PMOS
row while their NMOS sat at the west end. As en rises, enb falls and pulls the
kick node down through that coupling, and the 0.3 um / 8 um pull-up, kept weak
so that the start-up branch draws under 1% after start, takes tens of
nanoseconds to recharge it.

**Fix.** The channel tracks end 1 um past their outermost stubs, the kick track
moved to the channel's edge beside igcm, and the start-up and enable PMOS moved
to the west end of the PMOS row, over their NMOS. The kick node now carries
9.4 fF and enb 15.7 fF (was 38.7 fF), from `signoff extract`. The function
bench runs to 130 ns, which leaves room for the 10 ns amplitude window after
a slow turn-on.

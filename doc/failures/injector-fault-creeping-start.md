# Injector-cut fault read as a broken run at ff_hot

**Seen.** In the fault run of `signoff run signoff/taper_amp.toml` (.ci/run
on a clean clone of 77b639a, extracted core), the injector cut made the
en-after-ramp post fail at ff_hot ("still off the final value at the end of
the run"), so the row had no value there and signoff counted the fault as not
caught, although the other four corners ended 100% low.

**Cause.** At ff_hot leakage starts the cut reference slowly. It ends 8.4% low
and still rising, inside the 30% the post treats as started, and the turn-on
search then found no settled point and refused the whole run.

**Fix.** A start that has not settled by the end of the run keeps its bias
error figure and has no turn-on, which leaves the turn-on row unmeasured. In
.ci/run on a clean clone of b1f6166 the fault is caught.

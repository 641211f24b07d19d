Loop bench transistor run at the fast corner
============================================

At the fast corner (ff, 1.26 V, -40 C) the loop bench's settling run settled after 51 cycles with a
spread of 1.64 ps and an error of 44.82 ps, but the ten-cycle run of the whole transistor loop failed.
Its first fb period held 8 ring cycles instead of 24, and the error at the reference edges grew to
1568.5 ps by the tenth edge instead of falling. The bench exits with an error, so lock_corners and
model_agreement have no figure at that corner. The figures come from the CI run of commit 04edd04
(``signoff run signoff/biar.toml``, ``build/signoff/biar/spec/loop/fast/command.log``).

The cause is not found. The start presets were corrected three times from short probes as at the
other corners, and the last probe put the first fb edge at 13.8 ns, against 30.8 ns at the slow
corner, so the divider's state at the run's start is the first suspect. The typical and slow corners
pass the same check with 24 ring cycles in every fb period. No fix has been tried yet, and the row
stands on the pending list.

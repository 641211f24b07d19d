Compensation weights not binary
===============================

The short resistors of the low-weight compensation legs carry 140 ohm of contact heads each, so the
MSB leg gave only 7.1 times the LSB current (on a version of the ring before its first commit,
6c5c332). The leg lengths are now computed with the heads included.

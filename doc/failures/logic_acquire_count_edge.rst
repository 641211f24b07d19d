Acquire count on the reference edge
===================================

The fb count was sampled on the rising edge of ref, where a locked loop puts its fb edges, so the
count of a locked loop read 63, 64 or 65 at random while acquisition took exactly 64. In the logic
testbench (case c4_fb_aligned_jitter, ``python3 benches/logic.py`` on the RTL of commit f470113),
fb on the ref edges with 5 ps of jitter missed 64 in 27 of 41 acquire windows over five starts,
and one start needed a second band search and did not lock within 100 us. The first synchroniser
flop now samples on the falling edge of ref, half a period from the fb edges, and every window of
the same case reads 64. Accepting 63 to 65 was not chosen because it would also qualify a loop
still 1.5% off frequency.
